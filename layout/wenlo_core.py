#!/usr/bin/env python3
"""Wenlo core layout"""
import sys

from prims import ACTIV_OVER_CONT, AT, EDGE, build, contact_count, repeat
from wenlo import pin_rise

# pass array: replica halves and dummies at the ends, the sense finger at the centre
DUMMY = ("VIN", "VIN", "VIN")
PASS = repeat([("VIN", "VG", "VOUT")], 28)
REPLICA = [("VIN", "VREP", "VREP"), ("VREP", "VREP", "VIN")]
# The sense finger's drain is shared with an off dummy, so it sits inside the strip as MP's fingers do.
PASS_ROW = [DUMMY] + REPLICA + PASS + [("VIN", "VG", "XS"), ("XS", "VIN", "VIN")] + PASS + REPLICA + [DUMMY]

# level-shift pull-up, 1:2 around its diode
PULL_UP = [("VGD", "NL", "VIN"), ("VIN", "NL", "NL"), ("VIN", "NL", "VGD")]

# dynamic sink diodes, then the source and its twin mirrored about one VIN between off dummies
DYNAMIC = [("NDB", "NDB", "VIN"), ("VIN", "NDB", "NDB"), ("NDB", "NDB", "VIN"), ("VIN", "VIN", "IB"), ("IB", "ND", "VIN"),
           ("VIN", "NDT", "NT"), ("NT", "VIN", "VIN")]

# VG conductance and its bias diode
CONDUCTANCE = [("VGD", "VRB", "VREP"), ("VREP", "VRB", "VRB"), ("VREP", "VRB", "VGD")]

# sense diode units around the fast units, the XS bias units at the ends of the stacks' row
SENSE_DIODES = repeat([("VSS", "SD", "SD")], 6)
SENSE_ROW = SENSE_DIODES + repeat([("VSS", "SDO", "SENSE")], 4) + SENSE_DIODES
SENSE_ROW_2 = SENSE_DIODES + repeat([("VSS", "SDO", "SENSE")], 3) + SENSE_DIODES

# the reset's power-down unit
RESET_DOWN = [("VSS", "PDH", "RST")]

# level-shift mirror 4:2, its outputs between the diodes, then the VG sink around its summing diodes
SHIFT_ROW = [("NC", "NC", "VSS"), ("VSS", "NC", "NL"), ("NC", "NC", "VSS"), ("VSS", "NC", "NC"), ("NL", "NC", "VSS"),
             ("VSS", "NC", "NC")]
SINK = repeat([("VGD", "IB", "VSS")], 3)
SINK_ROW = SINK + [("VSS", "IB", "IB"), ("IB", "IB", "VSS"), ("VSS", "IB", "NDB")] + SINK

# wake-up mirror around its diode, with the reset and bias-line units at the ends
WAKE = repeat([("VSS", "SUP", "VGD")], 4)
WAKE_ROW = ([("NDB", "SUP", "VSS"), ("VSS", "SUP", "RST")] + WAKE + [("VSS", "SUP", "SUP")] + WAKE
            + [("VSS", "SUP", "NDB"), ("NDB", "SUP", "VSS")])

# quarter and eighth bias stacks
STACKS = [("VREP", "IB", "MRS"), ("MRS", "IB", "VSS"), ("VSS", "IB", "MRB3"), ("MRB3", "IB", "MRB2"),
          ("MRB2", "IB", "MRB1"), ("MRB1", "IB", "VRB")]

# the load current's tracks, wide for current density and a small drop
RAILS = {"VIN": 1.0, "VOUT": 1.0}

GROUPS = [
    ("p", "VIN", [(1.0, 0.13, PASS_ROW, RAILS), (1.0, 0.5, DYNAMIC), (0.5, 2.0, CONDUCTANCE), (1.0, 0.5, PULL_UP),
                  (2.0, 0.5, [("VG", "PDL", "VIN")]), (0.5, 4.0, [("NDB", "PDL", "VIN")]),
                  (1.0, 2.0, [("RST", "NDB", "VIN")])]),
    ("p", "XS", [(0.84, 0.5, repeat([("SD", "NG", "XS")], 19))]),
    ("p", "VOUT", [(0.84, 0.5, [("VOUT", "NG", "NG")])]),
    ("p", "NW", [(4.0, 0.5, repeat([("NC", "VCTRL", "VOUT")], 8))]),
    ("p", "NDB", [(1.0, 0.5, [("ND", "RST", "NDB"), ("NDB", "RST", "NDT")])]),
    ("n", "VSS", [(1.0, 2.0, SHIFT_ROW), (1.0, 4.0, [("NG", "SD", "VSS")] + STACKS + [("VSS", "SDL", "NW"), ("IB", "NT", "VSS"), ("VSS", "NT", "NT"), ("NT", "NT", "VSS"), ("VSS", "SD", "NG")]), (1.0, 4.0, SENSE_ROW), (1.0, 4.0, SENSE_ROW_2), (0.5, 4.0, RESET_DOWN),
                  (1.0, 4.0, SINK_ROW), (1.0, 4.0, WAKE_ROW), (2.0, 1.0, [("VOUT", "PDH", "VSS")])]),
]

# rhigh, 0.5 um wide: a third of 200 um a bar left of the PMOS groups, XRZ and XRW in short bars beside them
# Their tracks pass under the small groups and above the NMOS group, to the trunks.
BANKS = [
    (0.5, 66.665, [("SD", "SDO", 6), ("NDB", "ND", 6), ("NDB", "NDT", 6), ("SD", "SDL", 24)], AT, -1.14, -70.8),
    (0.5, 9.0, [("VZ", "VOUT", 3), ("VOUT", "NW", 11)], AT, 40.0, -63.0),
]

# room for the bank's tracks above the NMOS group
GAPS = {5: 2.0}

# The NMOS group is 73 um by 44 um, so its ring alone would leave the lower sense row up to 20.6 um from a
# tie, past the kit's latch-up reach of 20 um (LU.b). A substrate tie beside the reset's power-down unit
# crosses the group to the ring, and every NMOS lies within 17 um of a tie.
TIES = {5: [4]}

# cap_cmim over the devices: width, name, top plate, bottom plate, then length, lower left corner and joints
# XCZ covers the whole NMOS group and MC, and XC1 the whole pass array, so no matched set lies half under a plate.
# XCZ's top edge stays below XMSG, so neither half of the sense-drain pair lies under a plate.
CAPACITORS = [
    (75.0, "XCZ", "VZ", "VG", (66.26, -1.5, -118.1, "right")),
    (37.0, "XC1", "ND", "VOUT", (37.0, 35.6, -36.5, "right")),
    (34.4, "XCT", "NDT", "VSS", (39.8, -1.0, -39.3, "below")),
    (28.0, "XCM", "VG", "VOUT", (42.86, 75.3, -90.2, "below")),
]

PORTS = ["VIN", "VSS", "VOUT", "VCTRL", "IB", "VGD", "VG", "SENSE", "PDH", "PDL", "SUP"]

# VIN and VOUT leave on plates over the pass row's two halves, not on their trunks
FEEDS = {"VIN": (0, 0, 0.0, 0.5), "VOUT": (0, 0, 0.5, 1.0)}

# trunk order, quiet nets between the level shift's and the sense path's nodes to keep their coupling low
TRUNKS = ["NL", "VIN", "NC", "VSS", "SD", "VOUT", "SDO", "VREP", "SDL", "VRB", "SENSE", "NDB", "VG", "VGD",
          "VCTRL", "NT", "IB", "ND", "NDT", "VZ", "XS", "NG", "PDL", "RST", "PDH", "SUP"]


# high-resistance corner of the process specification, ohm a square, a contact and a via
SHEET = {1: 0.135, 2: 0.103, 3: 0.103}
CONTACT = 22.0
VIA = 20.0

# current limits of the process specification, 11 years at 105 C, in mA
JMAX = 2.0  # a um of Metal2 or Metal3 wider than 0.3 um
METAL1_MAX = 0.36  # Metal1 0.16 um to 0.36 um wide
STRAP = 0.16
CONTACT_MAX = 0.3
VIA_MAX = 0.4

LOAD = 1.0  # mA
PASS_FINGERS = 56

# budget from each pin to the farthest finger, and the margin kept on every current limit
PATH_OHM = 10.0
SHARE = 0.5


def path(drawn, rise):
    """Drop from each fed pin to its farthest pass finger at 1 mA, and the highest share of a current limit.

    The plate runs from the top's pin down to the row's track, and the track carries the fingers
    beyond the plate's ends, each contact column taking its own fingers' current.
    """
    row = drawn.groups[0].rows[0]
    figures = {}
    for plate in drawn.plates:
        # gather each contact column's current
        straps = {}
        for (left, right), gate in zip(row.terminals, row.gates):
            for index in (left, right):
                if gate == "VG" and row.sd[index] == plate.net:
                    straps[index] = straps.get(index, 0.0) + LOAD / PASS_FINGERS
        total = sum(straps.values())
        contacts = contact_count(row.width - 2 * ACTIV_OVER_CONT)
        strap_ohm = SHEET[1] * (plate.level - row.y - row.width / 2) / STRAP + VIA + CONTACT / contacts

        # sum the track's drop out from each end of the plate
        drops, carried = {}, 0.0
        for side, edge in ((1, plate.x1), (-1, plate.x0)):
            outside = sorted((index for index in straps if (row.sd_x[index] - edge) * side > 0),
                             key=lambda index: row.sd_x[index] * side)
            beyond = sum(straps[index] for index in outside)
            carried = max(carried, beyond)
            drop, position = 0.0, edge
            for index in outside:
                drop += SHEET[2] * abs(row.sd_x[index] - position) / plate.width * beyond
                position = row.sd_x[index]
                drops[index] = drop
                beyond -= straps[index]

        # add the plate, its vias and the farthest column's own contacts
        width = plate.x1 - plate.x0
        shared = SHEET[3] * (rise + EDGE - plate.level) / width + VIA / plate.vias
        worst = max(drops.get(index, 0.0) + current * strap_ohm for index, current in straps.items())
        column = max(straps.values())
        shares = {
            "Metal3 plate": total / (JMAX * width),
            "Via2 array": total / plate.vias / VIA_MAX,
            "Metal2 track": carried / (JMAX * plate.width),
            "Metal1 strap": column / METAL1_MAX,
            "Via1": column / VIA_MAX,
            "contacts": column / contacts / CONTACT_MAX,
        }
        where = max(shares, key=shares.get)
        figures[plate.net] = ((total * shared + worst) / LOAD, shares[where], where)
    return figures


if __name__ == "__main__":
    drawn = build("wenlo_core", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_core.gds", GROUPS, BANKS,
                  CAPACITORS, PORTS, TRUNKS, feeds=FEEDS, gaps=GAPS, ties=TIES)

    # report the load current's path from the top's pins, and stop on a path over its budget
    over = []
    for net, (ohm, share, where) in path(drawn, pin_rise(drawn.cell)).items():
        print(f"{net.lower()}_path_ohm = {ohm:.3f}")
        print(f"{net} path: highest current {share:.2f} of its limit, in the {where}")
        if ohm > PATH_OHM or share > SHARE:
            over.append(net)
    if over:
        sys.exit(f"the {' and '.join(over)} path is over {PATH_OHM:g} ohm or {SHARE:g} of a current limit")
