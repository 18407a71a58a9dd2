#!/usr/bin/env python3
"""Wenlo loop stability, Tian probes at VG and VCTRL."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import probe  # noqa: E402

DECK = """* Wenlo loop gains
.include {header}
.include {cells}
{probed}
{sources}
ILOAD vout 0 {{iload}}

* probes, shorts at DC
VINNER vgp vg dc 0 ac 0
IINNER 0 vgp dc 0 ac 0
VOUTER vctrlp vctrl dc 0 ac 0
IOUTER 0 vctrlp dc 0 ac 0

.control
op
print v(vout) v(vg) v(vctrl)

{runs}
.endc
.end
"""

RUN = """* {name} loop
alter V{upper} acmag=1
ac dec 100 10 1g
set first = $curplot
let vx = v({node})
let ix = i(V{upper})
alter V{upper} acmag=0
alter I{upper} acmag=1
ac dec 100 10 1g
alter I{upper} acmag=0
let vy = v({node})
let iy = i(V{upper})
let vx = {{$first}}.vx
let ix = {{$first}}.ix
let gain = -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
wrdata loop_{name}.dat gain_db phase
meas ac ugf_{name} when gain_db=0 cross=last
meas ac phase_{name} find phase when gain_db=0 cross=last
let dc_{name}_db = gain_db[0]
let phase0_{name} = phase[0]
print dc_{name}_db phase0_{name} ugf_{name} phase_{name}
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"loop bench at {os.environ.get('SIGNOFF_CORNER')}, iload {os.environ.get('SIGNOFF_ILOAD')}",
          flush=True)

    # build the probed copies of the core and the top
    top = probe.split_top((ROOT / "ip" / "wenlo.spice").read_text())
    runs = RUN.format(name="inner", upper="INNER", node="vgp") + "\n" + \
        RUN.format(name="outer", upper="OUTER", node="vctrlp")
    deck = DECK.format(header=header, cells=cells, probed=top,
                       sources=probe.SOURCES, runs=runs)
    values = probe.run_deck(work, "loop", deck)
    for name in ("inner", "outer"):
        margin = probe.phase_margin(values[f"phase0_{name}"], values[f"phase_{name}"])
        print(f"pm_{name}_deg = {margin:.3f}")
        print(f"ugf_{name}_khz = {values[f'ugf_{name}'] / 1e3:.3f}")
        print(f"dc_{name}_db = {values[f'dc_{name}_db']:.3f}")
    print(f"ugf_ratio = {values['ugf_inner'] / values['ugf_outer']:.3f}")


if __name__ == "__main__":
    main()
