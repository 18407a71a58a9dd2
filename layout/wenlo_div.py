#!/usr/bin/env python3
"""Wenlo divider layout"""
import sys

from prims import BANK_RING, build

# rhigh, 1 um wide: three units of ten 40.6 um bars between the end dummies, in their own VSS ring
BAR_WIDTH = 1.0
BAR_LENGTH = 40.6
UNIT = 10
CHAINS = [("VSS", "VSS", UNIT), ("VOUT", "FB", UNIT), ("FB", "MID", UNIT), ("MID", "VSS", UNIT), ("VSS", "VSS", UNIT)]
BANKS = [
    (BAR_WIDTH, BAR_LENGTH, CHAINS, "VSS"),
]

# cap_cmim over the bank: width, name, top plate, bottom plate, then length, lower left corner and joints
# The band is centred on the bank and runs across every bar of the three units, so each bar of the ratio has
# the same share of its length under the plates. It stays 1369 um2, the area of the former 37 um square.
PITCH = BAR_WIDTH + 0.30
SPAN = (len(CHAINS) * (UNIT + 1) - 1) * PITCH - 0.30
CAP_WIDTH = 54.76
CAP_LENGTH = 25.0
BANK_BOTTOM = -BANK_RING - BAR_LENGTH
CAPACITORS = [
    (CAP_WIDTH, "XCF", "FB", "VSS",
     (CAP_LENGTH, (SPAN - CAP_WIDTH) / 2, BANK_BOTTOM + (BAR_LENGTH - CAP_LENGTH) / 2, "left")),
]

PORTS = ["VOUT", "FB", "VSS"]

# trunk order, VSS between VOUT and the divider's inner nodes
TRUNKS = ["VOUT", "VSS", "FB", "MID"]


if __name__ == "__main__":
    # the bank starts right under the ports' ends, since no group sits above it
    build("wenlo_div", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_div.gds", [], BANKS, CAPACITORS, PORTS,
          TRUNKS, bank_gap=0.0)
