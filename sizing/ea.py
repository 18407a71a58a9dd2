#!/usr/bin/env python3
"""Error amplifier sizing"""
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

CORNERS = ("typ", "slow", "fast")
VDD = {"typ": 1.20, "slow": 1.08, "fast": 1.32}
BIAS = {"typ": 0.10e-6, "slow": 0.07e-6, "fast": 0.17e-6}
CAP_SPREAD = {"typ": 1.0, "slow": 1.1, "fast": 0.9}
VREF = 0.60
BETA = 2.0 / 3.0
GATE_LOAD = 0.1e-12
CAP_DENSITY = 1.5e-15
TAIL_UNITS = 3
UGF_MIN = 25e3
UGF_MARGIN = 1.2
SIGMA_TARGET = 1.5e-3
START_SLEW = 40e-3 / 1e-6

# Pelgrom coefficients of the kit's mismatch library, V um
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3

TABLE_LENGTH = "8u"
PAIR_GM_ID = 12.0

# MC and its control current, five times the core's bias of three units (load bench, ic_0_ua)
MC_WIDTH, MC_LENGTH = 16.0, 1.0
CONTROL_RATIO = 5 * 3

# Load L of 10 um keeps the gain within 0.5 dB of 24 um at a third of the area, 1 um costs 3 dB (ea bench)
LOAD_LENGTH = 10.0

# Pair gm/gds grows slowly past 30 um (40 um added 0.6 dB in the ea bench at slow, schematic)
PAIR_LENGTH = 30.0
PAIR_WIDTH = 0.8
UNIT_WIDTH, UNIT_LENGTH = 1.0, 8.0
START_WIDTH_RATIO = 16
START_MIRROR_RATIO = 2
START_NARROW_WIDTH = 0.5
START_LENGTH = "2u"
VOUT = 0.90

# Overvoltage pair returns twice its reference side, the output mirrors gain 8 then 1
OV_RETURN = 2
OV_GAIN = 8

def length_scale(table, length_um):
    """Current density factor from the table's L to a longer one (long-channel 1/L)."""
    return table.length / length_um


def round_up(value, step=0.1):
    return math.ceil(value / step - 1e-9) * step


def drain_current(table, width, vgs):
    return width * float(np.exp(np.interp(vgs, table.vgs, np.log(table.id_w))))


def start_crossover(table, tail):
    """INN at which the narrow side carries 2/3 of the start-up tail (source at VSS, no body effect)."""
    narrow, wide = START_NARROW_WIDTH, START_NARROW_WIDTH * START_WIDTH_RATIO
    share = START_MIRROR_RATIO / (1 + START_MIRROR_RATIO)

    def narrow_share(inn):
        source = brentq(lambda vs: drain_current(table, narrow, VREF - vs)
                        + drain_current(table, wide, inn - vs) - tail, -0.5, VREF)
        return drain_current(table, narrow, VREF - source) / tail - share

    return brentq(narrow_share, VREF - 0.4, VREF)


GAIN_LENGTHS = (30, 60, 100)
GAIN_DRAINS = (0.3, 0.4)
GAIN_CORNERS = {"typ": ("mos_tt", 27), "slow": ("mos_ss", 0), "fast": ("mos_ff", 70)}


def pair_gain(corner, current):
    """gm/gds of the output-side pair device at its current, from ngspice operating points."""
    process, temp = GAIN_CORNERS[corner]
    work = gmid.ROOT / "build" / "ea_gain" / corner
    work.mkdir(parents=True, exist_ok=True)
    lines = ["* pair gain", f".lib {gmid.KIT / 'models'}/cornerMOSlv.lib {process}", f".temp {temp}"]
    names = []
    for length in GAIN_LENGTHS:
        lines += [f"I{length} 0 g{length} {current}",
                  f"XD{length} g{length} g{length} 0 0 sg13_lv_nmos w={PAIR_WIDTH}u l={length}u"]
        for drain in GAIN_DRAINS:
            name = f"n{length}_{int(drain * 10)}"
            names.append((name, length, drain))
            lines += [f"V{name} d{name} 0 {drain}",
                      f"X{name} d{name} g{length} 0 0 sg13_lv_nmos w={PAIR_WIDTH}u l={length}u"]
    lines += [".control", "op"]
    for name, _, _ in names:
        lines.append(f"let a_{name} = @n.x{name}.nsg13_lv_nmos[gm]/@n.x{name}.nsg13_lv_nmos[gds]")
        lines.append(f"echo a_{name} = $&a_{name}")
    lines += [".endc", ".end"]
    (work / "gain.sp").write_text("\n".join(lines) + "\n")
    output = gmid.run_ngspice(work, "gain.sp", f"pair gain run at {corner}")
    values = dict(line.split(" = ") for line in output.splitlines() if line.startswith("a_"))
    return {(length, drain): float(values[f"a_{name}"]) for name, length, drain in names}


def report(name, width, length, reason):
    print(f"  {name:10} W = {width:5.2f} um  L = {length:5.1f} um  {reason}", flush=True)


def main():
    devices = []
    tables = {(device, corner): gmid.table(device, corner, TABLE_LENGTH)
              for device in ("nmos", "pmos") for corner in CORNERS}

    # Size the bias diode and tail units
    print("bias units, NMOS diode at IB", flush=True)
    for corner in CORNERS:
        point = tables["nmos", corner].at_density(BIAS[corner] / UNIT_WIDTH / length_scale(tables["nmos", corner], UNIT_LENGTH))
        print(f"  {corner:4} IB {BIAS[corner]*1e9:5.0f} nA  gm/ID {point['gm_id']:5.1f} /V  "
              f"VGS {point['vgs']:.3f} V", flush=True)
    devices.append(("XMB XMT1-3 XMTS", UNIT_WIDTH, UNIT_LENGTH,
                    "weak inversion at every corner, saturated above 0.1 V"))

    # Size the input pair
    print("input pair", flush=True)
    slow_pair = tables["nmos", "slow"].at_gm_id(PAIR_GM_ID)
    pair_current = {corner: TAIL_UNITS * BIAS[corner] / 2 for corner in CORNERS}
    pair_width = round_up(pair_current["slow"] / (slow_pair["id_w"] * length_scale(tables["nmos", "slow"], PAIR_LENGTH)))
    pair_area = pair_width * PAIR_LENGTH
    pair_gm = {}
    for corner in CORNERS:
        density = pair_current[corner] / pair_width / length_scale(tables["nmos", corner], PAIR_LENGTH)
        point = tables["nmos", corner].at_density(density)
        pair_gm[corner] = point["gm_id"] * pair_current[corner]
        print(f"  {corner:4} ID {pair_current[corner]*1e9:5.0f} nA  gm/ID {point['gm_id']:5.1f} /V  "
              f"gm {pair_gm[corner]*1e6:5.2f} uS  VGS {point['vgs']:.3f} V (source at VSS)  "
              f"gm/gds {point['gain']:.0f} at L = {TABLE_LENGTH}", flush=True)
    # Bound the gain by the pair's own gm/gds
    print("pair gm/gds, the bound on a five-transistor amplifier's gain", flush=True)
    for corner in CORNERS:
        gains = pair_gain(corner, pair_current[corner])
        text = "  ".join(f"L {length:3d} um VDS {drain:.1f} V {value:4.0f}" for (length, drain), value in gains.items())
        best = max(gains.values())
        print(f"  {corner:4} {text}  best {20 * math.log10(best * BETA):.1f} dB of outer gain", flush=True)
    devices.append(("XM1 XM2", pair_width, PAIR_LENGTH,
                    f"gm/ID {PAIR_GM_ID:.0f} at slow lowers the tail node for the floor, long L for gain"))

    # Place the load diode at MC's current density on VOUT
    print("load mirror on VOUT, diode at MC's density", flush=True)
    load_width = round(MC_WIDTH / MC_LENGTH * LOAD_LENGTH * 1.5 / CONTROL_RATIO, 1)
    load_gm = {}
    for corner in CORNERS:
        control = CONTROL_RATIO * BIAS[corner]
        mc = gmid.table("pmos", corner, "1u").at_density(control / MC_WIDTH)
        table = tables["pmos", corner]
        point = table.at_density(pair_current[corner] / load_width / length_scale(table, LOAD_LENGTH))
        load_gm[corner] = point["gm_id"] * pair_current[corner]
        print(f"  {corner:4} I_C0 {control*1e6:4.2f} uA  VCTRL {VOUT - mc['vgs']:.3f} V  "
              f"diode {VOUT - point['vgs']:.3f} V  gm/ID {point['gm_id']:4.1f} /V", flush=True)
    devices.append(("XM3 XM4", load_width, LOAD_LENGTH,
                    "MC's W/L times the pair's share of the control current, four 4 um fingers like MC, wells on VOUT"))

    # Estimate the input offset
    sigma_pair = math.sqrt(2) * AVT_NMOS / math.sqrt(pair_area)
    sigma_load = math.sqrt(2) * AVT_PMOS / math.sqrt(load_width * LOAD_LENGTH) * load_gm["slow"] / pair_gm["slow"]
    sigma = math.hypot(sigma_pair, sigma_load)
    print(f"offset sigma {sigma*1e3:.2f} mV (pair {sigma_pair*1e3:.2f}, load {sigma_load*1e3:.2f}), "
          f"target about {SIGMA_TARGET*1e3:.1f} mV", flush=True)

    # Size Cc for the outer unity gain at slow
    print("compensation", flush=True)
    total = pair_gm["slow"] * BETA / (2 * math.pi * UGF_MIN * UGF_MARGIN)
    cc_nominal = (total - GATE_LOAD) / CAP_SPREAD["slow"]
    side = math.floor(math.sqrt(cc_nominal / CAP_DENSITY))
    cc_drawn = side**2 * CAP_DENSITY
    for corner in CORNERS:
        ugf = pair_gm[corner] * BETA / (2 * math.pi * (cc_drawn * CAP_SPREAD[corner] + GATE_LOAD))
        print(f"  {corner:4} outer unity gain {ugf/1e3:5.1f} kHz", flush=True)
    devices.append(("XCC", side, side, f"cap_cmim {cc_drawn*1e12:.2f} pF, outer unity gain "
                    f"{UGF_MARGIN:.1f} x {UGF_MIN/1e3:.0f} kHz at slow"))

    # Set the start-up crossover and current
    print("start-up branch", flush=True)
    for corner in CORNERS:
        crossover = start_crossover(gmid.table("nmos", corner, START_LENGTH), BIAS[corner])
        print(f"  {corner:4} XPD turns off at INN {crossover:.3f} V (INN/INP {crossover/VREF:.2f})", flush=True)
    needed = START_SLEW * (cc_drawn * CAP_SPREAD["slow"] + GATE_LOAD)
    output_ratio = math.ceil(needed / BIAS["slow"])
    print(f"  needs {needed*1e9:.0f} nA at slow for 40 mV/us without the tail, "
          f"output ratio {output_ratio}", flush=True)
    devices.append(("XMS1", START_NARROW_WIDTH, 2.0, "narrow side of the start-up pair"))
    devices.append(("XMS2", START_NARROW_WIDTH * START_WIDTH_RATIO, 2.0, f"{START_WIDTH_RATIO}x XMS1, moves the crossover below INP"))
    devices.append(("XPR XPD", 1.0, 2.0, "start-up mirror diodes"))
    devices.append(("XPB", START_MIRROR_RATIO, 2.0, f"{START_MIRROR_RATIO}x XPR, holds XPD off above the crossover"))
    devices.append(("XPO", float(output_ratio), 2.0, f"{output_ratio}x XPD into OUT"))

    # Set the overvoltage threshold and pull-down
    print("overvoltage pull-down", flush=True)
    for corner in CORNERS:
        table = gmid.table("nmos", corner, START_LENGTH)
        point = table.at_density(BIAS[corner] / 2 / 2.0)
        threshold = math.log(OV_RETURN) / point["gm_id"]
        pull = OV_GAIN * BIAS[corner] - BIAS[corner]
        print(f"  {corner:4} acts {threshold*1e3:4.1f} mV above INP (INN/INP {1 + threshold/VREF:.3f})  "
              f"pull-down up to {pull*1e6:.2f} uA, {pull/(cc_drawn*CAP_SPREAD[corner] + GATE_LOAD)/1e6:.2f} V/us", flush=True)
    devices.append(("XMTO", UNIT_WIDTH, UNIT_LENGTH, "one tail unit, the only static current of the pull-down"))
    devices.append(("XMO1 XMO2", 2.0, 2.0, "weak inversion, threshold n Ut ln 2"))
    devices.append(("XPOR XPOD", 1.0, 0.5, "short, small gate load on osense"))
    devices.append(("XPOB", float(OV_RETURN), 0.5, f"{OV_RETURN}x XPOR, holds XPOD off below the threshold"))
    devices.append(("XPOO", float(OV_GAIN), 0.5, f"{OV_GAIN}x XPOD"))
    devices.append(("XNOD XNOO", 0.5, 4.0, "narrow and long, under 2 nA of leakage at fast"))
    devices.append(("XNVS", 32.0, 1.0, "four 8 um fingers, discharges VOUT while MP is off, up to 100 uA at slow"))
    devices.append(("XNOL", UNIT_WIDTH, UNIT_LENGTH, "one IB floor under XPOO's leakage"))
    devices.append(("XPF", 1.0, 4.0, "MC's W/L over 64"))
    devices.append(("XNFD XNFS", 1.0, 4.0, "XNFS 1:1, eases the pull-down once MC draws many times I_C0"))

    # List the devices
    print("devices", flush=True)
    for name, width, length, reason in devices:
        report(name, width, length, reason)


if __name__ == "__main__":
    main()
