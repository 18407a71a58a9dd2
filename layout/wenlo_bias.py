#!/usr/bin/env python3
"""Wenlo bias layout"""
import sys

from prims import BESIDE, build, repeat

# PMOS mirror in four rows: the diode XMP1 over XMP2 at the centre of the inner two, the core and
# amplifier outputs crosswise around them, and the start-up stack in the outer two
PMOS_DUMMY = ("VIN", "VIN", "VIN")
STACK_TOP = [PMOS_DUMMY, ("VIN", "PG", "SP1"), ("SP1", "PG", "SP2"), PMOS_DUMMY]
MIRROR_TOP = [PMOS_DUMMY, ("IB_CORE", "PG", "VIN"), ("VIN", "PG", "PG"), ("IB_EA", "PG", "VIN"), PMOS_DUMMY]
MIRROR_BOTTOM = [PMOS_DUMMY, ("IB_CORE", "PG", "VIN"), ("VIN", "PG", "NG"), ("IB_CORE", "PG", "VIN"), PMOS_DUMMY]
STACK_BOTTOM = [PMOS_DUMMY, ("SP2", "PG", "SP3"), ("SP3", "PG", "SU"), PMOS_DUMMY]

# NMOS pair on a three by three grid, MN1 at its centre among MN2's eight units
NMOS_DUMMY = ("VSS", "VSS", "VSS")
PAIR_OUTER = [NMOS_DUMMY] + repeat([("NS", "NG", "PG")], 3) + [NMOS_DUMMY]
PAIR_CENTRE = [NMOS_DUMMY, ("NS", "NG", "PG"), ("VSS", "NG", "NG"), ("PG", "NG", "NS"), NMOS_DUMMY]

# start-up leaker in two rows, a copy of MN2 with its gate at VSS
LEAKER_ROW = repeat([("SU", "VSS", "NS")], 4)

# power-down switches on NG and SU
SWITCH_ROW = [("NG", "PDH", "VSS"), ("VSS", "PDH", "SU")]

GROUPS = [
    ("p", "VIN", [(1.5, 8.0, STACK_TOP), (1.5, 8.0, MIRROR_TOP), (1.5, 8.0, MIRROR_BOTTOM), (1.5, 8.0, STACK_BOTTOM),
                  (0.5, 4.0, [("PG", "PDL", "VIN")]), (1.0, 0.5, [("SI", "PDH", "VIN")]),
                  (0.15, 4.0, [("NG", "SU", "SI")])]),
    ("n", "VSS", [(2.0, 4.0, PAIR_OUTER), (2.0, 4.0, PAIR_CENTRE), (2.0, 4.0, PAIR_OUTER), (2.0, 4.0, LEAKER_ROW),
                  (2.0, 4.0, LEAKER_ROW), (0.5, 4.0, SWITCH_ROW)]),
]

# rhigh, 0.5 um wide: RB in sixteen bars, a shorted dummy at each end, left of the NMOS rows
BANKS = [
    (0.5, 13.66, [("VSS", "VSS", 1), ("NS", "VSS", 16), ("VSS", "VSS", 1)], BESIDE),
]

# cap_cmim: side, name, top plate, bottom plate
CAPACITORS = [
    (4.0, "XCSU", "SU", "VSS"),
]

PORTS = ["VIN", "VSS", "IB_EA", "IB_CORE", "PDH", "PDL"]

# trunk order, the supplies between the gate lines and the power-down lines
# SP2 needs a trunk of its own, because the stack is split over the outer rows.
TRUNKS = ["IB_EA", "IB_CORE", "PG", "NG", "NS", "SU", "VIN", "SI", "SP2", "VSS", "PDL", "PDH"]


if __name__ == "__main__":
    build("wenlo_bias", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_bias.gds", GROUPS, BANKS, CAPACITORS,
          PORTS, TRUNKS)
