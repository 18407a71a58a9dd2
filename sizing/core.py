#!/usr/bin/env python3
"""Regulator core sizing"""
import math
import os
import subprocess
import sys
from pathlib import Path

from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

# Budgets
LOAD_MAX = 1.3e-3          # 1 mA with 30% margin
DROPOUT = 0.18             # VIN - VOUT at slow
VG_FLOOR = 0.25            # lowest pass gate at slow
LEAK_SHARE = 0.25          # MP leakage at fast against the zero-load internal load
INTERNAL_LOAD = 1.3e-6     # control current plus divider
CONTROL_MAX = 2.4e-6       # largest control current
VSG_CONTROL_MAX = 0.45     # keeps VCTRL above the amplifier floor at slow
VGS_DIODE_MAX = 0.40       # keeps MC's drain 0.35 V or more below VOUT
FINGER = 4.0
PASS_LENGTH = 0.13
MIRROR_RATIO = 4           # level shift, NMOS 1:4 and PMOS 4:1
SINK_RATIO = 2.5
DYNAMIC_RATIO = 2

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
WORK = gmid.TABLES / "pass"

PASS_DECK = """* pass device density
.lib {models}/cornerMOSlv.lib {process}
.temp {temp}
XMP d g s s sg13_lv_pmos w=1u l={length}u
VS s 0 {vin}
VG g 0 {vg}
VD d 0 {vd}
.control
op
let density = -i(VD)
print density
.endc
.end
"""


def report(name, width, length, reason):
    print(f"  {name:8} W = {width:6.2f} um  L = {length:5.2f} um  {reason}", flush=True)


def pass_density(corner, vin, vg, vd):
    """Drain current per um of MP at one bias, from ngspice."""
    process, temp = gmid.CORNERS[corner]
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(f"set num_threads=1\nosdi '{KIT}/osdi/psp103.osdi'\n")
    deck = PASS_DECK.format(models=KIT / "models", process=process, temp=temp,
                            length=PASS_LENGTH, vin=vin, vg=vg, vd=vd)
    (WORK / f"{corner}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=WORK, capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("density ="):
            return abs(float(line.split("=")[1]))
    sys.exit(f"ngspice gave no pass-device density at {corner}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")


def main():
    # Size the pass device for the dropout at slow
    print("pass device MP", flush=True)
    density = pass_density("slow", 1.08, VG_FLOOR, 1.08 - DROPOUT)
    fingers = math.ceil(LOAD_MAX / density / FINGER)
    width = fingers * FINGER
    leak = pass_density("fast", 1.32, 1.32, 0.90) * width
    print(f"  {density * 1e6:.1f} uA/um at VSG {1.08 - VG_FLOOR:.2f} V, VSD {DROPOUT:.2f} V, slow; "
          f"{fingers} fingers give {density * width * 1e3:.2f} mA", flush=True)
    print(f"  leakage at fast with VG at VIN {leak * 1e9:.0f} nA, "
          f"limit {LEAK_SHARE * INTERNAL_LOAD * 1e9:.0f} nA", flush=True)
    if leak > LEAK_SHARE * INTERNAL_LOAD:
        sys.exit("pass device leaks too much at fast")
    pass_width = width
    report("XMP", width, PASS_LENGTH, f"{fingers} fingers of {FINGER:g} um, dropout at slow")

    # Size the control transistor for its VSG at slow
    print("control transistor MC, L = 1 um", flush=True)
    control = gmid.table("pmos", "slow", "1u")
    for width in (4.0, 8.0, 12.0, 16.0, 24.0):
        vsg = control.at_density(CONTROL_MAX / width)["vgs"]
        if vsg <= VSG_CONTROL_MAX - 0.015:
            break
    print(f"  VSG {vsg:.3f} V at {CONTROL_MAX * 1e6:.1f} uA, slow", flush=True)
    report("XMC", width, 1.0, "VSG within 0.45 V at the largest control current")

    # Size the level-shift diode
    print("level shift, L = 4 um", flush=True)
    diode = gmid.table("nmos", "slow", "4u")
    for width in (2.0, 4.0, 8.0):
        vgs = diode.at_density(CONTROL_MAX / width)["vgs"]
        if vgs <= VGS_DIODE_MAX:
            break
    print(f"  VGS {vgs:.3f} V at {CONTROL_MAX * 1e6:.1f} uA, slow", flush=True)
    report("XMN1", width, 4.0, "diode, VGS under 0.40 V")
    report("XMN2", width / MIRROR_RATIO, 4.0, f"1:{MIRROR_RATIO}, saves quiescent current")
    report("XMP1", 2.0, 2.0, "diode of the PMOS mirror")
    report("XMP2", 2.0 * MIRROR_RATIO, 2.0, f"{MIRROR_RATIO}:1, pull-up at VG")

    # Check the VG sink ratio, with IB from the bias bench
    print("VG sink, IB from the bias bench (schematic)", flush=True)
    for corner, ib in (("slow", 0.196e-6), ("typ", 0.302e-6), ("fast", 0.532e-6)):
        sink = gmid.table("nmos", corner, "4u").at_density(ib / 2.0)
        print(f"  {corner:4} IB {ib * 1e9:4.0f} nA  diode VGS {sink['vgs']:.3f} V  "
              f"sink from IB alone {SINK_RATIO * ib * 1e6:.2f} uA", flush=True)
    report("XMNS", 2.0, 4.0, "summing diode")
    report("XMSK", 2.0 * SINK_RATIO, 4.0, f"{SINK_RATIO} times the summing diode")

    # Place the replica for the VG conductance
    print("replica of MP's zero-load gate", flush=True)
    replica_current = 0.15e-6
    pass_current = 2.0e-6
    replica_width = pass_width * replica_current / pass_current
    print(f"  {replica_current * 1e9:.0f} nA at MP's zero-load density ({pass_current * 1e6:.1f} uA, "
          f"load bench at typ) needs W = {replica_width:.1f} um", flush=True)
    report("XMR", round(replica_width), PASS_LENGTH, "replica diode at MP's zero-load density")

    # Estimate the sense ratio
    print("sense device MS", flush=True)
    sense = gmid.table("pmos", "typ", "8u")
    vsg_full = 1.2 - 0.537
    ratio = brentq(lambda r: sense.at_density(1e-3 / r / 0.15)["vgs"] - vsg_full, 10, 1e6)
    print(f"  at 1 mA, typ, VSG {vsg_full:.3f} V: one 0.15/8 um device carries 1/{ratio:.0f} of the pass "
          f"current, {1e-3 / ratio * 1e9:.0f} nA", flush=True)
    report("XMS", 0.15, 8.0, "sense share set on the load bench, control current at 1 mA within 1.5x")

    # List what the loop and step benches set
    print("set on the loop and step benches (schematic)", flush=True)
    print("  XCM 1.7 pF VG to VOUT; XCZ 8 pF with XRZ 50 kohm; XC1 2 pF with XRB 4.4 Mohm; "
          f"XMD {DYNAMIC_RATIO} times XMDB", flush=True)


if __name__ == "__main__":
    main()
