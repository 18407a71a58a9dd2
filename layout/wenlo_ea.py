#!/usr/bin/env python3
"""Wenlo error amplifier layout"""
import sys

from prims import build, repeat

# dummies, every terminal on the rail of their group
DUMMY_VOUT = ("VOUT", "VOUT", "VOUT")
# Short dummies end the rows whose fingers are long, so XNK's single 64 um finger stays the widest row.
SHORT_DUMMY = ("VSS", "VSS", "VSS", 0.8)


def mirrored(fingers):
    """The same fingers laid right to left, for the second row of a cross-coupled pair of rows."""
    return [(right, gate, left, *rest) for left, gate, right, *rest in reversed(fingers)]


def sized(fingers, length):
    """Fingers given their own gate length, to share a row with fingers of another."""
    return [finger + (length,) for finger in fingers]


# input pair, A B over B A in half-width units
PAIR = [SHORT_DUMMY, ("mirror", "INP", "tail"), ("tail", "INN", "OUT"), SHORT_DUMMY]
PAIR_CROSSED = [SHORT_DUMMY, ("OUT", "INN", "tail"), ("tail", "INP", "mirror"), SHORT_DUMMY]

# load mirror, A B B A over B A A B with the diode A, full-length dummies at the ends
LOAD_MIRROR = [DUMMY_VOUT, ("VOUT", "mirror", "mirror"), ("OUT", "mirror", "VOUT"), ("VOUT", "mirror", "OUT"),
               ("mirror", "mirror", "VOUT"), DUMMY_VOUT]
LOAD_CROSSED = [DUMMY_VOUT, ("VOUT", "mirror", "OUT"), ("mirror", "mirror", "VOUT"), ("VOUT", "mirror", "mirror"),
                ("OUT", "mirror", "VOUT"), DUMMY_VOUT]

# bias diode B among the pair's tail units T in half-width units, one half of every unit a row
# The second row lays the first right to left, so each unit's halves sit about the group's centre.
BIAS_ROW = [SHORT_DUMMY, ("odown", "IB", "VSS"), ("VSS", "IB", "tail"), ("tail", "IB", "VSS"), ("VSS", "IB", "IB"),
            ("tail", "IB", "VSS"), ("VSS", "IB", "stail"), ("otail", "IB", "VSS"), SHORT_DUMMY]

# start-up pair, XMS2 in one 8 um finger over XMS1 and XNOO
# XMS2 keeps the schematic's single wide finger: sixteen 0.5 um units move the release to 0.82 of VREF
# and slow the overload recovery at slow from 1.8 us to 8 us, because narrow fingers conduct differently.
STARTUP_WIDE = [("sreturn", "INN", "stail")]
STARTUP_PAIR = [("stail", "INP", "sdiode")] + sized([("VSS", "odown", "OUT")], 16.0)

# pull-down diode and limit, with the power-down switch and its leakage match side by side
PULL_DOWN = [("mirror", "VSS", "VSS"), ("VSS", "ofb", "ofb"), ("ofb", "ofb", "VSS"), ("VSS", "PDH", "OUT"),
             ("VSS", "ofb", "odown"), ("odown", "odown", "VSS"), ("VSS", "ofb", "odown")]

# overvoltage pair, then XNVS in sixteen 2 um fingers
DISCHARGE = [("oref", "INP", "otail"), ("otail", "INN", "osense")] + sized(repeat([("VSS", "odown", "VOUT")], 16), 1.0)

# start-up mirrors, then the overvoltage mirrors with XPOO between its reference and diode
STARTUP_MIRRORS = ([("sreturn", "sreturn", "VIN")] + repeat([("VIN", "sreturn", "sdiode")], 2)
                   + repeat([("VIN", "sdiode", "SUP")], 2) + repeat([("VIN", "sdiode", "OUT")], 3)
                   + [("sdiode", "sdiode", "VIN")])
OVERVOLTAGE_MIRRORS = sized([("oref", "oref", "VIN")] + repeat([("VIN", "oref", "osense")], 2)
                            + repeat([("VIN", "osense", "odown")], 8) + [("VIN", "osense", "osense")], 0.5)

# The pull-down's group and the VIN mirrors sit at the left edge beside the narrow PMOS groups. Their tracks
# share levels with their neighbours', so TRUNKS keeps each of their trunks left of the neighbours' rows and of
# every neighbour net whose track lies within a pitch of theirs, or the two tracks overlap.
GROUPS = [
    ("n", "VSS", [(0.4, 30.0, PAIR), (0.4, 30.0, PAIR_CROSSED)]),
    ("n", "VSS", [(0.5, 8.0, BIAS_ROW), (0.5, 8.0, mirrored(BIAS_ROW)), (1.0, 64.0, [("K", "IB", "VSS")]),
                  (8.0, 2.0, STARTUP_WIDE), (0.5, 2.0, STARTUP_PAIR)]),
    ("p", "VOUT", [(4.0, 10.0, LOAD_MIRROR), (4.0, 10.0, LOAD_CROSSED)]),
    ("p", "VOUT", [(4.0, 1.0, repeat([("VOUT", "OUT", "K")], 4)), (1.0, 4.0, [("VOUT", "OUT", "ofb")])]),
    ("n", "VSS", [(2.0, 2.0, DISCHARGE), (0.5, 4.0, PULL_DOWN)], 33.0),
    ("p", "OUT", [(4.0, 1.0, repeat([("OUT", "K", "VSS")], 4))]),
    ("p", "VIN", [(1.0, 2.0, STARTUP_MIRRORS + OVERVOLTAGE_MIRRORS)], 31.0),
]

# cap_cmim: side, name, top plate, bottom plate
CAPACITORS = [
    (51.0, "XCC", "OUT", "VSS"),
]

PORTS = ["VIN", "VSS", "VOUT", "INP", "INN", "OUT", "IB", "PDH", "SUP"]

# trunk order, supplies between the pair's inputs and its high-impedance nodes
TRUNKS = ["VIN", "sreturn", "sdiode", "SUP", "oref", "osense", "odown", "mirror", "INP", "VSS", "INN", "PDH", "OUT",
          "VOUT", "ofb", "otail", "tail", "IB", "K", "stail"]


if __name__ == "__main__":
    build("wenlo_ea", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_ea.gds", GROUPS, [], CAPACITORS, PORTS,
          TRUNKS, over=3.2)
