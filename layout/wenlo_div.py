#!/usr/bin/env python3
"""Wenlo divider layout"""
import sys

from prims import build

# rhigh, 1 um wide: three units of four 101.5 um bars between the end dummies, in their own VSS ring
BANKS = [
    (1.0, 101.5, [("VSS", "VSS", 4), ("VOUT", "FB", 4), ("FB", "MID", 4), ("MID", "VSS", 4), ("VSS", "VSS", 4)],
     "VSS"),
]

# cap_cmim over the bank: side, name, top plate, bottom plate
CAPACITORS = [
    (37.0, "XCF", "FB", "VSS"),
]

PORTS = ["VOUT", "FB", "VSS"]

# trunk order, VSS between VOUT and the divider's inner nodes
TRUNKS = ["VOUT", "VSS", "FB", "MID"]


if __name__ == "__main__":
    build("wenlo_div", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_div.gds", [], BANKS, CAPACITORS, PORTS,
          TRUNKS)
