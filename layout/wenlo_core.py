#!/usr/bin/env python3
"""Wenlo core layout"""
import sys

from prims import build, repeat

# pass array: replica halves and dummies at the ends, the sense finger at the centre
DUMMY = ("VIN", "VIN", "VIN")
PASS = repeat([("VIN", "VG", "VOUT")], 28)
REPLICA = [("VIN", "VREP", "VREP"), ("VREP", "VREP", "VIN")]
PASS_ROW = [DUMMY] + REPLICA + PASS + [("VIN", "VG", "XS")] + PASS + REPLICA + [DUMMY]

# level-shift pull-up, 1:4 around its diode
PULL_UP = [("VGD", "NL", "VIN"), ("VIN", "NL", "VGD"), ("VIN", "NL", "NL"), ("VGD", "NL", "VIN"), ("VIN", "NL", "VGD")]

# dynamic sink diodes and source
DYNAMIC = [("NDB", "NDB", "VIN"), ("VIN", "NDB", "NDB"), ("NDB", "NDB", "VIN"), ("VIN", "ND", "IB")]

# VG conductance and its bias diode
CONDUCTANCE = [("VGD", "VRB", "VREP"), ("VREP", "VRB", "VRB"), ("VREP", "VRB", "VGD")]

# sense diode units around the output and low-pass units
SENSE_DIODES = repeat([("VSS", "SD", "SD")], 6)
SENSE_ROW = SENSE_DIODES + repeat([("VSS", "SDO", "SENSE")], 4) + SENSE_DIODES
SENSE_ROW_2 = SENSE_DIODES + [("VSS", "SDO", "SENSE")] + SENSE_DIODES

# quarter-unit sense share, two half-width units in series, and the reset's power-down unit
SENSE_QUARTER = [("SENSE", "SDO", "SO6"), ("SO6", "SDO", "VSS"), ("VSS", "PDH", "RST")]

# level-shift mirror 4:1 around its output, then the VG sink around its summing diodes
SHIFT_ROW = [("NC", "NC", "VSS"), ("VSS", "NC", "NC"), ("VSS", "NC", "NL"), ("NC", "NC", "VSS"), ("VSS", "NC", "NC")]
SINK = repeat([("VGD", "IB", "VSS")], 3)
SINK_ROW = SINK + [("VSS", "IB", "IB"), ("IB", "IB", "VSS"), ("VSS", "IB", "NDB")] + SINK

# wake-up mirror around its diode, with the reset and bias-line units at the ends
WAKE = repeat([("VSS", "SUP", "VGD")], 4)
WAKE_ROW = ([("NDB", "SUP", "VSS"), ("VSS", "SUP", "RST")] + WAKE + [("VSS", "SUP", "SUP")] + WAKE
            + [("VSS", "SUP", "NDB"), ("NDB", "SUP", "VSS")])

# quarter and eighth bias stacks
STACKS = [("VREP", "IB", "MRS"), ("MRS", "IB", "VSS"), ("VSS", "IB", "MRB3"), ("MRB3", "IB", "MRB2"),
          ("MRB2", "IB", "MRB1"), ("MRB1", "IB", "VRB")]

GROUPS = [
    ("p", "VIN", [(1.0, 0.13, PASS_ROW), (1.0, 0.5, DYNAMIC), (0.5, 2.0, CONDUCTANCE), (1.0, 1.0, PULL_UP),
                  (2.0, 0.5, [("VG", "PDL", "VIN")]), (0.5, 4.0, [("NDB", "PDL", "VIN")]),
                  (1.0, 2.0, [("RST", "NDB", "VIN")])]),
    ("p", "XS", [(4.0, 0.5, repeat([("SD", "VCTRL", "XS")], 4))]),
    ("p", "VOUT", [(4.0, 1.0, repeat([("NC", "VCTRL", "VOUT")], 4))]),
    ("p", "NDB", [(1.0, 0.5, [("ND", "RST", "NDB")])]),
    ("n", "VSS", [(1.0, 2.0, SHIFT_ROW), (1.0, 4.0, STACKS + [("VSS", "SDL", "NL")]), (1.0, 4.0, SENSE_ROW), (1.0, 4.0, SENSE_ROW_2), (0.5, 4.0, SENSE_QUARTER),
                  (1.0, 4.0, SINK_ROW), (1.0, 4.0, WAKE_ROW), (2.0, 1.0, [("VOUT", "PDH", "VSS")])]),
]

# rhigh, 0.5 um wide: 100 um bars, then the short series branch
BANKS = [
    (0.5, 100.0, [("SD", "SDO", 4), ("NDB", "ND", 4), ("SD", "SDL", 16)]),
    (0.5, 9.0, [("VZ", "VOUT", 3)]),
]

# cap_cmim: side, name, top plate, bottom plate
CAPACITORS = [
    (73.0, "XCZ", "VZ", "VG"),
    (37.0, "XC1", "ND", "VOUT"),
    (34.0, "XCM", "VG", "VOUT"),
    (8.0, "XCL", "SDL", "VSS"),
]

PORTS = ["VIN", "VSS", "VOUT", "VCTRL", "IB", "VGD", "VG", "SENSE", "PDH", "PDL", "SUP"]

# trunk order, quiet nets between the level shift's and the sense path's nodes to keep their coupling low
TRUNKS = ["NL", "VIN", "NC", "VSS", "SD", "VOUT", "SDO", "VREP", "SDL", "VRB", "SENSE", "NDB", "VG", "VGD",
          "VCTRL", "IB", "ND", "VZ", "XS", "PDL", "RST", "PDH", "SUP"]


if __name__ == "__main__":
    build("wenlo_core", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_core.gds", GROUPS, BANKS, CAPACITORS, PORTS,
          TRUNKS)
