#!/usr/bin/env python3
"""Bias block sizing"""
import math
import re
import tomllib

import numpy as np
from scipy.optimize import brentq

import gmid

LIMITS = gmid.ROOT / "signoff" / "wenlo.limits.toml"
MODELS = gmid.KIT / "models"
BOLTZMANN_OVER_Q = 8.617333262e-5
EPSILON_OX = 3.9 * 8.854e-12

# Budgets
BRANCH = 0.1e-6
RATIO = 8
OUTPUT_UNITS = {"IB_EA": 1, "IB_CORE": 3}
BLOCK_BUDGET = 0.6e-6
RELEASED_MAX = 20e-9
SPARE_MIN = 0.10
STEP_SHARE = 1 / 3
STARTUP_STACK = 4

# Choices
CORE_LENGTH = "4u"
CORE_GM_ID = 26.0
MIRROR_LENGTH = "8u"
MIRROR_GM_ID = 15.0
STARTUP_LENGTH = "4u"
WIDTH_MIN = 0.15
WIDTH_GRID = 0.5
RHIGH_WIDTH = 0.5
RHIGH_BENDS = 3
CMIM_PER_UM2 = 1.5e-15
WIRE_PER_UM = 0.1e-15


def step(text):
    print(f"-- {text}", flush=True)


def round_up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def round_near(value, grid):
    return max(round(value / grid), 1) * grid


def corners():
    """Corner name to (vdd, temp, resistor corner) from the locked limits."""
    table = tomllib.loads(LIMITS.read_text())
    return {row["name"]: (row["vdd"], row["temp"], row.get("res", "typ")) for row in table["corner"]}


def rhigh_card():
    """Sheet resistance per resistor corner and the temperature coefficients."""
    sheets = dict(re.findall(r"\.LIB res_(typ|wcs|bcs)\s*\n\s*\.param rsh_rhigh\s*=\s*([\d.]+)",
                             (MODELS / "cornerRES.lib").read_text()))
    card = (MODELS / "resistors_mod.lib").read_text().split(".model rmod_rhigh")[1].split(".ends")[0]
    tc1 = float(re.search(r"\+tc1=(\S+)", card)[1])
    tc2 = float(re.search(r"\+tc2=(\S+)", card)[1])
    return {name: float(value) for name, value in sheets.items()}, tc1, tc2


def pmos_cox():
    toxo = float(re.search(r"toxo\s*=\s*'([\d.e-]+)\*sg13g2_lv_pmos_toxo'",
                           (MODELS / "sg13g2_moslv_parm.lib").read_text())[1])
    return EPSILON_OX / toxo


def rhigh_ohms(length_um, sheet):
    # Card geometry: width loses 0.04 um per side, each bend adds a corner, 80 ohm um per head
    width = RHIGH_WIDTH - 0.04
    drawn = (RHIGH_BENDS + 1) * length_um + (2 / 1.85 * width + 0.18) * RHIGH_BENDS
    return sheet * drawn / (width - 0.04) + 2 * 80 / RHIGH_WIDTH


def rhigh_length(ohms, sheet):
    width = RHIGH_WIDTH - 0.04
    drawn = (ohms - 2 * 80 / RHIGH_WIDTH) * (width - 0.04) / sheet
    return (drawn - (2 / 1.85 * width + 0.18) * RHIGH_BENDS) / (RHIGH_BENDS + 1)


def source_rise(nmos, current, unit_width):
    """VGS of the unit diode less that of the eight-unit device at the same current."""
    return nmos.at_density(current / unit_width)["vgs"] - nmos.at_density(current / (RATIO * unit_width))["vgs"]


def main():
    corner_list = corners()
    sheets, tc1, tc2 = rhigh_card()
    devices = []

    step("reading gm/ID tables")
    nmos = {name: gmid.table("nmos", name, CORE_LENGTH) for name in corner_list}
    pmos = {name: gmid.table("pmos", name, MIRROR_LENGTH) for name in corner_list}
    injector_table = {name: gmid.table("pmos", name, STARTUP_LENGTH) for name in corner_list}

    # Size the NMOS pair for weak inversion
    step(f"NMOS pair at gm/ID {CORE_GM_ID:.0f} /V, L = {CORE_LENGTH}")
    unit = nmos["typ"].at_gm_id(CORE_GM_ID)
    unit_width = round_near(BRANCH / unit["id_w"], WIDTH_GRID)
    unit_now = nmos["typ"].at_density(BRANCH / unit_width)
    print(f"   {unit['id_w'] * 1e9:.1f} nA/um wanted, W = {unit_width:g} um gives gm/ID "
          f"{unit_now['gm_id']:.1f} /V at VGS {unit_now['vgs']:.3f} V (peak {nmos['typ'].peak_gm_id():.1f} /V)")
    devices.append(("MN1", unit_width, CORE_LENGTH, "unit diode, weak inversion"))
    devices.append(("MN2", RATIO * unit_width, CORE_LENGTH, f"{RATIO} units in {RATIO} fingers"))

    # Set the resistor from the source rise at the branch current
    step("rhigh resistor for the branch current")
    rise = source_rise(nmos["typ"], BRANCH, unit_width)
    ohms = rise / BRANCH
    length = round(rhigh_length(ohms, sheets["typ"]) * 2) / 2
    ohms = rhigh_ohms(length, sheets["typ"])
    thermal = BOLTZMANN_OVER_Q * (corner_list["typ"][1] + 273.15)
    print(f"   source rise {rise * 1e3:.1f} mV ({rise / thermal:.2f} Ut, ln {RATIO} = {math.log(RATIO):.2f}), "
          f"R = {ohms / 1e3:.0f} kohm: rhigh w = {RHIGH_WIDTH:g} um, {RHIGH_BENDS + 1} segments of {length:g} um")
    devices.append(("RB", RHIGH_WIDTH, f"{length:g}u b={RHIGH_BENDS}", f"{ohms / 1e3:.0f} kohm sets the branch current"))

    # Solve the branch current at each corner
    step("branch current at each corner")
    current = {}
    for name, (vdd, temp, res) in corner_list.items():
        delta = temp - 27
        resistance = ohms * sheets[res] / sheets["typ"] * (1 + tc1 * delta + tc2 * delta ** 2)
        lowest = 2 * nmos[name].id_w.min() * RATIO * unit_width
        current[name] = brentq(lambda i: source_rise(nmos[name], i, unit_width) - i * resistance, lowest, 2e-6, xtol=1e-12)
        law = (temp + 273.15) / (corner_list["typ"][1] + 273.15) * ohms / resistance
        print(f"   {name:4} {current[name] * 1e9:6.1f} nA, {current[name] / current['typ']:.2f}x typical "
              f"(Ut ln K / R alone gives {law:.2f}x), R = {resistance / 1e3:.0f} kohm")

    # Size the PMOS mirror in moderate inversion
    step(f"PMOS mirror at gm/ID {MIRROR_GM_ID:.0f} /V, L = {MIRROR_LENGTH}")
    mirror_width = round_near(BRANCH / pmos["typ"].at_gm_id(MIRROR_GM_ID)["id_w"], WIDTH_GRID)
    source_gate = {name: pmos[name].at_density(current[name] / mirror_width)["vgs"] for name in corner_list}
    print(f"   W = {mirror_width:g} um, VSG " + ", ".join(f"{name} {value:.3f} V" for name, value in source_gate.items()))
    devices.append(("MP1", mirror_width, MIRROR_LENGTH, "diode, long for matching"))
    devices.append(("MP2", mirror_width, MIRROR_LENGTH, "feeds MN1"))
    for port, units in OUTPUT_UNITS.items():
        devices.append((f"M{port[3:]}1..{units}" if units > 1 else f"M{port[3:]}", mirror_width, MIRROR_LENGTH,
                        f"{port}, {units} unit(s), long for output resistance"))

    # Check the stack headroom at the slow corner
    step("stack headroom at the slow corner")
    vdd, _, _ = corner_list["slow"]
    gate_n = nmos["slow"].at_density(current["slow"] / unit_width)["vgs"]
    spare = vdd - source_gate["slow"] - gate_n
    drain_source = vdd - source_gate["slow"] - current["slow"] * ohms * sheets["wcs"] / sheets["typ"]
    print(f"   {vdd:.2f} V - VSG {source_gate['slow']:.3f} V - VGS {gate_n:.3f} V = {spare:.3f} V spare "
          f"(at least {SPARE_MIN:.2f} V), MN2 VDS {drain_source:.3f} V")
    if spare < SPARE_MIN:
        raise SystemExit("stack headroom below budget")

    # Compare the leaker with the stack, dead and running
    step(f"start-up leaker against a stack of {STARTUP_STACK} mirror units")
    print(f"   dead: MSL leaks what MN2 leaks and the stack carries 1/{STARTUP_STACK} of it through MP1, "
          f"a margin of {STARTUP_STACK} set by geometry alone")
    released = {}
    for name in corner_list:
        rise = source_rise(nmos[name], current[name], unit_width)
        floor = nmos[name]
        slope = floor.gm_id[0]
        released[name] = RATIO * unit_width * floor.id_w[0] * math.exp(-slope * rise)
        share = current[name] / STARTUP_STACK
        print(f"   {name:4} running: stack {share * 1e9:5.1f} nA against MSL {released[name] * 1e9:6.3f} nA "
              f"(VGS = -{rise * 1e3:.0f} mV, {share / released[name]:.0f}x)")
    # The tables are taken at VDS = 0.3 V while MSL sees nearly VIN once running, and the bias bench
    # reads about 10% more at fast, so keep a factor of 4 in hand.
    if max(released.values()) > RELEASED_MAX / 4:
        raise SystemExit("released start-up current too close to its budget")
    if min(current[name] / STARTUP_STACK / released[name] for name in corner_list) < 10:
        raise SystemExit("running stack current too close to the leaker's")

    # Read the injection at VSG = VIN, where the tables end at 1.2 V
    step("start-up injector and hold capacitor")
    injection = {}
    for name, (vdd, _, _) in corner_list.items():
        table = injector_table[name]
        injection[name] = WIDTH_MIN * float(np.interp(min(vdd, table.vgs[-1]), table.vgs, table.id_w))
    print("   MSI injects at VSG = VIN: " + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in injection.items()))
    coupling = pmos_cox() * WIDTH_MIN * 1e-6 * gmid.length_um(STARTUP_LENGTH) * 1e-6
    holding = coupling * (1 - STEP_SHARE) / STEP_SHARE
    side = round_up(math.sqrt(holding / CMIM_PER_UM2), 1.0)
    hold_cap = side ** 2 * CMIM_PER_UM2
    release = hold_cap * corner_list["slow"][0] / 2 / (current["slow"] / STARTUP_STACK)
    print(f"   MSI gate couples {coupling * 1e15:.1f} fF to VIN, so SU needs {holding * 1e15:.0f} fF to VSS: "
          f"cap_cmim {side:g} x {side:g} um ({hold_cap * 1e15:.0f} fF), lifted to VIN/2 in about "
          f"{release * 1e6:.1f} us at slow")
    devices.append((f"MSP1..{STARTUP_STACK}", mirror_width, MIRROR_LENGTH,
                    f"{STARTUP_STACK} mirror units in series lift SU once running"))
    devices.append(("MSL", RATIO * unit_width, CORE_LENGTH, "copy of MN2, gate at VSS, holds SU low while dead"))
    devices.append(("MSI", WIDTH_MIN, STARTUP_LENGTH, "injects into NG while SU is low"))
    devices.append(("CSU", side, f"{side:g}u", "holds SU low through a supply edge"))

    # Estimate the gate-line wire loads
    step("gate-line wire loads")
    pmos_gates = 2 + sum(OUTPUT_UNITS.values()) + STARTUP_STACK
    routes = {"PG": pmos_gates * (mirror_width + 2) + 20, "NG": (RATIO + 1) * (unit_width + 1) + 20}
    for line, route in routes.items():
        print(f"   {line}: about {route:.0f} um of route, {route * WIRE_PER_UM * 1e15:.0f} fF")

    # Add up the block current
    step("block current at typical")
    units = 2 + sum(OUTPUT_UNITS.values())
    total = units * current["typ"] + released["typ"]
    print(f"   {units} x {current['typ'] * 1e9:.1f} nA + {released['typ'] * 1e9:.2f} nA start-up = "
          f"{total * 1e6:.3f} uA (budget about {BLOCK_BUDGET * 1e6:.1f} uA)")

    print()
    print(f"{'device':10} {'W (um)':>7} {'L':>10}  reason")
    for name, width, length, reason in devices:
        print(f"{name:10} {width:7.2f} {length:>10}  {reason}")


if __name__ == "__main__":
    main()
