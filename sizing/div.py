#!/usr/bin/env python3
"""Feedback divider sizing"""
import math
import os
import subprocess
import sys
from pathlib import Path

from scipy.optimize import brentq

UNIT = 600e3
WIDTH = 1.0
AREA_MIN = 400.0      # um2 a unit, for 0.9 mV of output sigma
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
WORK = Path(__file__).resolve().parent.parent / "build" / "gmid" / "divider"

DECK = """* rhigh unit
.lib {models}/cornerRES.lib res_typ
XR a 0 0 rhigh w={width}u l={length}u b=0
VA a 0 0.3
.control
op
let ohms = 0.3/(-i(VA))
print ohms
.endc
.end
"""


def unit_ohms(length):
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(f"set num_threads=1\nosdi '{KIT}/osdi/r3_cmc.osdi'\n")
    (WORK / "unit.sp").write_text(DECK.format(models=KIT / "models", width=WIDTH, length=length))
    run = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=WORK, capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("ohms ="):
            return float(line.split("=")[1])
    sys.exit(f"ngspice gave no resistance:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")


def main():
    # Solve the unit length on the kit's rhigh model
    print("divider units, rhigh at typical", flush=True)
    length = brentq(lambda value: unit_ohms(value) - UNIT, 100.0, 1000.0, xtol=0.5)
    length = max(math.ceil(length), math.ceil(AREA_MIN / WIDTH))
    print(f"  W = {WIDTH:g} um, L = {length} um gives {unit_ohms(length) / 1e3:.1f} kohm, "
          f"{WIDTH * length:.0f} um2 a unit", flush=True)
    print(f"  one unit on top and two below set 2/3; {0.9 / (3 * UNIT) * 1e6:.2f} uA at 0.9 V", flush=True)


if __name__ == "__main__":
    main()
