#!/usr/bin/env python3
"""Wenlo bias layout"""
import sys

from prims import build, repeat

# PMOS mirror: the start-up stack split over the ends, the outputs around the diode
PMOS_DUMMY = ("VIN", "VIN", "VIN")
MIRROR_ROW = [PMOS_DUMMY,
              ("VIN", "PG", "SP1"), ("SP1", "PG", "SP2"),
              ("IB_CORE", "PG", "VIN"), ("VIN", "PG", "NG"),
              ("PG", "PG", "VIN"), ("VIN", "PG", "IB_CORE"),
              ("IB_EA", "PG", "VIN"), ("VIN", "PG", "IB_CORE"),
              ("SP2", "PG", "SP3"), ("SP3", "PG", "SU"),
              PMOS_DUMMY]

# NMOS pair: MN2's eight units, four on each side of the diode MN1
NMOS_DUMMY = ("VSS", "VSS", "VSS")
PAIR_HALF = repeat([("NS", "NG", "PG")], 4)
PAIR_ROW = [NMOS_DUMMY] + PAIR_HALF + [("VSS", "NG", "NG")] + PAIR_HALF + [NMOS_DUMMY]

# start-up leaker, a copy of MN2 with its gate at VSS
LEAKER_ROW = repeat([("SU", "VSS", "NS")], 8)

# power-down switches on NG and SU
SWITCH_ROW = [("NG", "PDH", "VSS"), ("VSS", "PDH", "SU")]

GROUPS = [
    ("p", "VIN", [(1.5, 8.0, MIRROR_ROW), (0.5, 4.0, [("PG", "PDL", "VIN")]), (1.0, 0.5, [("SI", "PDH", "VIN")]),
                  (0.15, 4.0, [("NG", "SU", "SI")])]),
    ("n", "VSS", [(2.0, 4.0, PAIR_ROW), (2.0, 4.0, LEAKER_ROW), (0.5, 4.0, SWITCH_ROW)]),
]

# rhigh, 0.5 um wide: RB in sixteen bars, a shorted dummy at each end
BANKS = [
    (0.5, 13.66, [("VSS", "VSS", 1), ("NS", "VSS", 16), ("VSS", "VSS", 1)]),
]

# cap_cmim: side, name, top plate, bottom plate
CAPACITORS = [
    (4.0, "XCSU", "SU", "VSS"),
]

PORTS = ["VIN", "VSS", "IB_EA", "IB_CORE", "PDH", "PDL"]

# trunk order, the supplies between the gate lines and the power-down lines
TRUNKS = ["IB_EA", "IB_CORE", "PG", "NG", "NS", "SU", "VIN", "SI", "VSS", "PDL", "PDH"]


if __name__ == "__main__":
    build("wenlo_bias", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_bias.gds", GROUPS, BANKS, CAPACITORS,
          PORTS, TRUNKS)
