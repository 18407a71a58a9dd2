#!/usr/bin/env python3
"""Wenlo sense-path loop against the follower loop."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import probe  # noqa: E402

# Both loops close through the pass gate, so their gains share the gate node's impedance
# and their ratio is the ratio of the two transadmittances into that node. The gate side
# (VGP) is driven 1 V AC above the held node, and the current that each path returns into
# the held node is read at its own core port: the level shift's output (VGD) for the
# follower, the sensed current's output (SENSE) for the sense path. The control gate is
# held at its closed-loop level, so the outer loop takes no part.
DECK = """* Wenlo sense-path loop ratio
.include {header}
.include {cells}
{probed}
VSUP vsup 0 {{vdd}}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
CLOAD vout 0 100p
ILOAD vout 0 {{iload}}
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd vgd vgp vgs vctrl vctrlp wenlo_probe
VFOL vgd vh 0
VSEN vgs vh 0
{hold}

.control
op
let vg_level = v(vh)
let vctrl_level = v(vctrlp)
print vg_level vctrl_level
{measure}
.endc
.end
"""

CLOSED = """VDRIVE vgp vh 0
VOUTER vctrlp vctrl 0"""

HELD = """VDRIVE vgp vh dc 0 ac 1
VHOLD vh 0 {vg:.9f}
VCTRLH vctrlp 0 {vctrl:.9f}"""

MEASURE = """ac lin 1 1 1
let follower_us = 1e6*real(i(VFOL))
let sense_us = 1e6*real(i(VSEN))
print follower_us sense_us
"""


def loop_ratio(follower, sense):
    """Sense-path gain over the follower's restoring gain, from their transadmittances.

    The follower returns less current into the gate node as the gate rises (negative),
    the sense path more (positive).
    """
    if follower >= 0:
        raise ValueError(f"follower transadmittance {follower:.4g} is not restoring")
    return sense / -follower


def measure(work, header, cells, top):
    """Run the closed and held decks and return the two transadmittances in uS and their ratio."""
    probed = probe.split_top(top, sense=True)
    fields = {"header": header, "cells": cells, "probed": probed}
    closed = probe.run_deck(work, "closed", DECK.format(hold=CLOSED, measure="", **fields))
    if "vg_level" not in closed or "vctrl_level" not in closed:
        sys.exit("no gate levels in closed.log")
    hold = HELD.format(vg=closed["vg_level"], vctrl=closed["vctrl_level"])
    held = probe.run_deck(work, "held", DECK.format(hold=hold, measure=MEASURE, **fields))
    follower, sense = held["follower_us"], held["sense_us"]
    return follower, sense, loop_ratio(follower, sense)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"sense loop bench at {os.environ.get('SIGNOFF_CORNER')}, iload {os.environ.get('SIGNOFF_ILOAD')}",
          flush=True)
    follower, sense, ratio = measure(work, header, cells, (ROOT / "ip" / "wenlo.spice").read_text())
    print(f"follower_us = {follower:.6g}")
    print(f"sense_us = {sense:.6g}")
    print(f"loop_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
