#!/usr/bin/env python3
"""Power-down and wake-up sizing"""
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
from core import report

VDD = {"typ": 1.20, "slow": 1.08, "fast": 1.32}
TRIP_WINDOW = (0.35, 0.65)

# buffer input inverter, W/L in um, with the table length that each is read at
INVERTER_N = (0.15, 6.0, "8u")
INVERTER_P = (0.5, 4.0, "4u")

# entry filter: ignore a PD pulse under 200 ns, power down on one of 0.5 us
FILTER_WINDOW = (200e-9, 500e-9)
TEMP = {"typ": 27.0, "slow": 0.0, "fast": 70.0}
RHIGH_SHEET = {"typ": 1360.0, "slow": 1700.0, "fast": 1020.0}   # ohm/sq, wcs at slow and bcs at fast
RHIGH_TC = (-2300e-6, 2.1e-6)
BARS, BAR_WIDTH, BAR_LENGTH = 16, 0.5, 16.0
# XCF in inversion, effective, from the entry delay of the buffer alone at typical (schematic)
GATE_CAP_DENSITY = 13.6e-15            # F/um2
GATE_CAP = (10.0, 4.0)
DETECTOR_TRIP = 0.49                   # of VIN

# charge that power-down leaves between VG and VOUT
PASS_GATE_CAP = 1.7e-12 + 8.0e-12      # XCM and XCZ
VG_WORKING_SLOW = 0.68                 # zero load (load bench, slow)
WAKE_BUDGET = 3e-6

# amplifier start-up current, one amplifier bias unit (ea bench, schematic)
START_CURRENT = {"slow": 0.065e-6, "typ": 0.10e-6, "fast": 0.18e-6}
# XPSU over XPD; copies of 1, 2, 4 and 10 gave 19.4, 12.4, 13.5 and 15.4 us of wake-up at slow
# (wake bench, schematic), because a larger sink makes MC release the start-up branch at a lower VCTRL
COPY_RATIO = 2
SINK_UNITS = 8                         # XMWK over XMWD
NDB_UNITS = 3                          # XMWN over XMWD
DYNAMIC_CAP = 2e-12                    # XC1
VOUT_RISE = 0.25e6                     # V/s, fastest rise at a wake (wake bench, slow)


def trip_point(corner):
    """PD level where the input inverter's two devices carry equal current."""
    vdd = VDD[corner]
    nmos = gmid.table("nmos", corner, INVERTER_N[2])
    pmos = gmid.table("pmos", corner, INVERTER_P[2])

    # scale each table's current per um by its length over the device's
    def current(table, size, vgs):
        width, length, table_length = size
        return width * float(table_length[:-1]) / length * np.interp(vgs, table.vgs, table.id_w)

    balance = lambda vin: np.log(current(nmos, INVERTER_N, vin)) - np.log(current(pmos, INVERTER_P, vdd - vin))
    return brentq(balance, 0.2 * vdd, 0.8 * vdd)


def filter_delay(corner):
    """Entry delay of the RC filter alone, from PDN's fall to PDF at the detector's trip point."""
    delta = TEMP[corner] - 27.0
    squares = BARS * BAR_LENGTH / (BAR_WIDTH - 0.04)
    resistance = RHIGH_SHEET[corner] * squares * (1 + RHIGH_TC[0] * delta + RHIGH_TC[1] * delta ** 2)
    capacitance = GATE_CAP_DENSITY * GATE_CAP[0] * GATE_CAP[1]
    return resistance, resistance * capacitance * np.log(1 / (1 - DETECTOR_TRIP))


def main():
    # Size the buffer's input inverter for a trip point near half of VIN
    print("power-down buffer, trip point from the gm/ID tables", flush=True)
    for corner in ("typ", "slow", "fast"):
        trip = trip_point(corner)
        ratio = trip / VDD[corner]
        print(f"  {corner:4} trip {trip:.3f} V, {ratio:.2f} of VIN", flush=True)
        if not TRIP_WINDOW[0] <= ratio <= TRIP_WINDOW[1]:
            sys.exit("buffer trip point outside 0.35 to 0.65 of VIN")
    report("XN1", *INVERTER_N[:2], "input inverter, weak enough to balance the long XP1")
    report("XP1", *INVERTER_P[:2], "long, so PD at 0.2 V below VIN leaves it a few nA at fast")

    # Size the entry filter for the centre of the window
    centre = np.sqrt(FILTER_WINDOW[0] * FILTER_WINDOW[1])
    print(f"entry filter, window {FILTER_WINDOW[0] * 1e9:.0f} ns to {FILTER_WINDOW[1] * 1e9:.0f} ns, "
          f"centre {centre * 1e9:.0f} ns", flush=True)
    for corner in ("typ", "slow", "fast"):
        resistance, delay = filter_delay(corner)
        print(f"  {corner:4} R {resistance / 1e3:5.0f} kohm, RC delay {delay * 1e9:5.0f} ns", flush=True)
    print("  the stages, the detector's own gate and the drawn wiring add about a fifth, so the RC delay sits under the centre",
          flush=True)
    report("XPR", 0.5, 1.0, "charges PDF through the resistor, small against it")
    report("XNR", 0.5, 0.13, "empties PDF at release, short since a long sg13_lv NMOS leaks more at fast")
    report(f"XRF1-{BARS}", BAR_WIDTH, BAR_LENGTH, "rhigh bars in series")
    report("XCF", *GATE_CAP, "PMOS gate capacitor to VIN, its spread set by the oxide, not the MIM corner")
    report("XN3", 0.3, 1.0, "detector, small gate for little leakage with PDF at VIN")
    report("XP3", 1.2, 1.0, "as long as XN3, so the trip point tracks over corners")
    report("XN2", 0.5, 0.13, "output inverter, short for low leakage in power-down")
    report("XP2", 1.0, 0.5, "")

    # Size the wake-up sink for the charge between VG and VOUT at slow
    print("wake-up sink at slow", flush=True)
    # VG - VOUT moves from VIN in power-down to its working level
    charge = PASS_GATE_CAP * (VDD["slow"] - (VG_WORKING_SLOW - 0.90))
    need = charge / WAKE_BUDGET
    sink = START_CURRENT["slow"] * COPY_RATIO * SINK_UNITS
    print(f"  {charge * 1e12:.1f} pC across XCM and XCZ needs {need * 1e6:.2f} uA for 3 us; "
          f"{START_CURRENT['slow'] * 1e9:.0f} nA start-up current x {COPY_RATIO} x {SINK_UNITS} "
          f"gives {sink * 1e6:.2f} uA, {charge / sink * 1e6:.1f} us with the sink alone", flush=True)
    print("  MP's own current lifts VOUT meanwhile, so the wake bench reads VG's fall (vg_fall_us)", flush=True)
    report("XPSU", 2.0, 2.0, f"{COPY_RATIO} start-up diode units in the amplifier")
    report("XMWD", 1.0, 4.0, "diode of the copy")
    report(f"XMWK1-{SINK_UNITS}", 1.0, 4.0, f"{SINK_UNITS} units into the VG sink")

    # Size the units that hold NDB against XC1 while VOUT rises
    print("dynamic sink reset at slow", flush=True)
    pumped = DYNAMIC_CAP * VOUT_RISE
    held = START_CURRENT["slow"] * COPY_RATIO * NDB_UNITS
    print(f"  XC1 carries {pumped * 1e6:.2f} uA at {VOUT_RISE / 1e6:.2f} V/us; {NDB_UNITS} units take "
          f"{held * 1e6:.2f} uA", flush=True)
    if held < pumped:
        print("  short of XC1's current at the fastest rise, so NDB rises by the difference", flush=True)
    report(f"XMWN1-{NDB_UNITS}", 1.0, 4.0, "hold NDB at its level while VOUT rises")
    report("XMRD", 1.0, 4.0, "one unit pulls RST low while the start-up current flows")
    report("XMRU", 1.0, 2.0, "a quarter of a dynamic-bias unit returns RST to VIN")
    report("XMNR", 1.0, 0.5, "reset switch, its well on NDB so it conducts at slow")

    # List the power-down switches
    print("power-down switches", flush=True)
    report("XMPU", 2.0, 0.5, "pass gate to VIN, ahead of MP's conduction during a supply ramp")
    report("XMOD", 2.0, 1.0, "VOUT to VSS while PD is high")
    report("XNPD", 0.5, 4.0, "VCTRL to VSS, long for a low leakage, matched by XNPM on the mirror node")
    report("XMDN", 0.5, 4.0, "bias NMOS gate line to VSS")
    report("XMDP", 0.5, 4.0, "bias PMOS gate line to VIN")
    report("XMDS", 0.5, 4.0, "start-up sense node to VSS")
    report("XMSW", 1.0, 0.5, "cuts the injector")
    report("XMDU", 0.5, 4.0, "dynamic sink's bias line to VIN")
    report("XMRP", 0.5, 4.0, "holds RST low")


if __name__ == "__main__":
    main()
