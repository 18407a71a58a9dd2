#!/usr/bin/env python3
"""Wenlo inner-loop output shift with the control gate held."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import probe  # noqa: E402

DECK = """* Wenlo inner-loop shift
.include {header}
.include {cells}
{probed}
{sources}
ILOAD vout 0 0
VINNER vgp vg 0
{hold}

.control
op
let vctrl_level = v(vctrlp)
print vctrl_level
{sweep}
.endc
.end
"""

SWEEP = """dc ILOAD 0 1m 10u
let shift = abs(v(vout) - v(vout)[0])
let inner_shift_mv = 1000*vecmax(shift)
print inner_shift_mv
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"inner shift bench at {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    top = probe.split_top((ROOT / "ip" / "wenlo.spice").read_text())
    fields = {"header": header, "cells": cells, "probed": top, "sources": probe.SOURCES}

    # find the closed-loop control gate at zero load
    closed = probe.run_deck(work, "closed", DECK.format(hold="VOUTER vctrlp vctrl 0", sweep="", **fields))
    if "vctrl_level" not in closed:
        sys.exit("no control-gate level in closed.log")
    level = closed["vctrl_level"]
    print(f"vctrl_0_v = {level:.6f}")

    # hold it there, with the amplifier's output left on its own, and sweep the load
    held = probe.run_deck(work, "held", DECK.format(hold=f"VHOLD vctrlp 0 {level:.9f}", sweep=SWEEP, **fields))
    print(f"inner_shift_mv = {held['inner_shift_mv']:.4f}")


if __name__ == "__main__":
    main()
