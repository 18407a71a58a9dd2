#!/usr/bin/env python3
"""Regulator core sizing"""
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

# Budgets
LOAD_MAX = 1.3e-3          # 1 mA with 30% margin
DROPOUT = 0.18             # VIN - VOUT at slow
VG_FLOOR = 0.25            # lowest pass gate at slow
LEAK_SHARE = 0.25          # MP leakage at fast against the zero-load internal load
INTERNAL_LOAD = 1.3e-6     # control current plus divider
CONTROL_MAX = 6e-6         # largest control current, about nine times its zero-load value at slow
VSG_CONTROL_MAX = 0.45     # keeps VCTRL above the amplifier floor at slow
VGS_DIODE_MAX = 0.45       # keeps MC's drain 0.35 V or more below VOUT through a 0.1 V dip
FINGER = 1.0              # pass and sense unit
UNIT_FINGERS = 4           # fingers in one pass-device instance
PASS_LENGTH = 0.13
DIODE_UNITS = 4            # level shift, NMOS 4:2 and PMOS 1:2
SHIFT_UNITS = 2
SINK_RATIO = 3
SENSE_DIODE_UNITS = 24
FAST_SHARE_UNITS = 7       # into the VG sink
SLOW_SHARE_UNITS = 1       # into MC's well
WELL_OHM = 270e3           # XRW, from VOUT to MC's well
DYNAMIC_RATIO = 1 / 3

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
    print("pass device MP, units of four 1 um fingers", flush=True)
    density = pass_density("slow", 1.08, VG_FLOOR, 1.08 - DROPOUT)
    units = math.ceil(LOAD_MAX / (density * FINGER * UNIT_FINGERS))
    fingers = units * UNIT_FINGERS
    width = fingers * FINGER
    leak = pass_density("fast", 1.32, 1.32, 0.90) * width
    print(f"  {density * 1e6:.1f} uA/um at VSG {1.08 - VG_FLOOR:.2f} V, VSD {DROPOUT:.2f} V, slow; "
          f"{units} units of {UNIT_FINGERS} fingers give {density * width * 1e3:.2f} mA", flush=True)
    print(f"  leakage at fast with VG at VIN {leak * 1e9:.0f} nA, "
          f"limit {LEAK_SHARE * INTERNAL_LOAD * 1e9:.0f} nA", flush=True)
    if leak > LEAK_SHARE * INTERNAL_LOAD:
        sys.exit("pass device leaks too much at fast")
    report("XMP1-" + str(units), FINGER * UNIT_FINGERS, PASS_LENGTH,
           f"{units} units, {fingers} fingers in all, dropout at slow")
    report("XMS", FINGER, PASS_LENGTH, f"one finger at the array's centre, 1/{fingers} of the pass current")
    report("XMR", FINGER * UNIT_FINGERS, PASS_LENGTH, "one pass unit as the VG conductance's replica")

    # Size the control transistor for its VSG at slow
    print("control transistor MC, L = 0.5 um", flush=True)
    control = gmid.table("pmos", "slow", "0.5u")
    for width in (8.0, 16.0, 24.0, 32.0, 48.0):
        vsg = control.at_density(CONTROL_MAX / width)["vgs"]
        if vsg <= VSG_CONTROL_MAX - 0.015:
            break
    gm_id = control.at_density(CONTROL_MAX / width)["gm_id"]
    print(f"  VSG {vsg:.3f} V at {CONTROL_MAX * 1e6:.1f} uA without the well's forward bias, gm/ID {gm_id:.1f} /V, slow",
          flush=True)
    report("XMC", width, 0.5, "VSG within 0.45 V at the largest control current, near weak inversion")

    # Size the level-shift diode
    print("level shift, NMOS units of 1/2 um", flush=True)
    diode = gmid.table("nmos", "slow", "2u")
    vgs = diode.at_density(CONTROL_MAX / DIODE_UNITS)["vgs"]
    print(f"  VGS {vgs:.3f} V at {CONTROL_MAX * 1e6:.1f} uA in {DIODE_UNITS} units, slow", flush=True)
    if vgs > VGS_DIODE_MAX:
        sys.exit("level-shift diode needs more units")
    report("XMN1-4", 1.0, 2.0, f"diode, VGS under {VGS_DIODE_MAX:.2f} V, small gates for the NC pole")
    report("XMN5-6", 1.0, 2.0, f"{SHIFT_UNITS} units, half of the control current, so NL's pole stays high at 1 mA")
    report("XMU1", 1.0, 0.5, "diode of the PMOS mirror, short gates for the NL pole")
    report("XMU2-3", 1.0, 0.5, f"{SHIFT_UNITS} units, pull-up at VG, unit gain from MC's drain")

    # Check the VG sink ratio, with IB from the bias bench
    print("VG sink, IB from the bias bench (schematic)", flush=True)
    for corner, ib in (("slow", 0.196e-6), ("typ", 0.302e-6), ("fast", 0.532e-6)):
        sink = gmid.table("nmos", corner, "4u").at_density(ib / 2.0)
        print(f"  {corner:4} IB {ib * 1e9:4.0f} nA  diode VGS {sink['vgs']:.3f} V  "
              f"sink from IB alone {SINK_RATIO * ib * 1e6:.2f} uA", flush=True)
    report("XMNS1-2", 1.0, 4.0, "summing diode, two units")
    report(f"XMSK1-{2 * SINK_RATIO}", 1.0, 4.0, f"{SINK_RATIO} times the summing diode")
    report("XMDBS", 1.0, 4.0, "one summing unit, half the summing current into the dynamic sink's diode")
    report("XMDB1-3", 1.0, 0.5, "dynamic sink diode, three units")
    report("XMD", 1.0, 0.5, f"one unit, {DYNAMIC_RATIO:.2f} of the diode, under 0.1 uA static at typical")

    # Set the VG conductance taps
    print("VG conductance, taps as series stacks of summing units", flush=True)
    report("XMRS1-2", 1.0, 4.0, "two in series, a quarter of the summing current into the replica")
    report("XMRB1-4", 1.0, 4.0, "four in series, an eighth of it into XMR2")
    report("XMR2", 0.5, 2.0, "diode, sets XMG's gate one weak-inversion VSG below VREP")
    report("XMG1-2", 0.5, 2.0, "two units of XMR2, about 4 uS at zero load and 0.1 uA saturated")

    # Check the sense cascode against MC at the largest sense current
    print("sense path at 1.3 mA, slow", flush=True)
    sense_current = LOAD_MAX / fingers
    cascode = gmid.table("pmos", "slow", "0.5u").at_density(sense_current / 15.96)["vgs"]
    control_vsg = gmid.table("pmos", "slow", "0.5u").at_density(1e-6 / 32.0)["vgs"]
    print(f"  sense current {sense_current * 1e6:.1f} uA; XMSC VSG {cascode:.3f} V against MC's "
          f"{control_vsg:.3f} V at 1 uA, so XMS loses {1000 * (cascode - control_vsg):.0f} mV of VSD", flush=True)
    report("XMSC", 15.96, 0.5, "short and wide cascode, holds XS near VOUT, nineteen fingers of XMSG's unit")
    unit = sense_current / SENSE_DIODE_UNITS
    fast = FAST_SHARE_UNITS * unit
    slow = SLOW_SHARE_UNITS * unit
    print(f"  {unit * 1e6:.2f} uA a unit; {fast * 1e6:.2f} uA into the sink, all of it returned through MC; "
          f"{slow * 1e6:.2f} uA from MC's well, {1000 * slow * WELL_OHM:.0f} mV of forward bias across XRW", flush=True)
    report(f"XMSD1-{SENSE_DIODE_UNITS}", 1.0, 4.0, "sense diode")
    report(f"XMSO1-{FAST_SHARE_UNITS}", 1.0, 4.0, "fast share into the VG sink")
    report("XMSL", 1.0, 4.0, "slow share from MC's well, behind 4.4 Mohm")

    # List what the loop and step benches set
    print("set on the loop and step benches (schematic)", flush=True)
    print("  XCM 1.8 pF VG to VOUT; XCZ 7.46 pF with XRZ 75 kohm; XC1 2 pF with XRB 1.1 Mohm; "
          "XRO 1.1 Mohm before the fast share; XRL 4.4 Mohm before the slow share; XRW 270 kohm to MC's well",
          flush=True)


if __name__ == "__main__":
    main()
