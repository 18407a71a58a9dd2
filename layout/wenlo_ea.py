#!/usr/bin/env python3
"""Wenlo error amplifier layout"""
import sys

from prims import build, repeat

# dummies, every terminal on the rail of their group
DUMMY_VOUT = ("VOUT", "VOUT", "VOUT")
DUMMY_VSS = ("VSS", "VSS", "VSS")


def halves(net):
    """One w = 1 um mirror unit as two half-width fingers around its drain."""
    return [("VSS", "IB", net), (net, "IB", "VSS")]


# start-up mirrors, then the overvoltage mirrors with XPOO between its reference and diode
STARTUP_MIRRORS = ([("sreturn", "sreturn", "VIN")] + repeat([("VIN", "sreturn", "sdiode")], 2)
                   + repeat([("VIN", "sdiode", "SUP")], 2) + repeat([("VIN", "sdiode", "OUT")], 3)
                   + [("sdiode", "sdiode", "VIN")])
OVERVOLTAGE_MIRRORS = ([("oref", "oref", "VIN")] + repeat([("VIN", "oref", "osense")], 2)
                       + repeat([("VIN", "osense", "odown")], 8) + [("VIN", "osense", "osense")])

# load mirror, AABBBBAA with the diode at the ends
LOAD_MIRROR = ([DUMMY_VOUT] + repeat([("VOUT", "mirror", "mirror")], 2) + repeat([("VOUT", "mirror", "OUT")], 4)
               + repeat([("VOUT", "mirror", "mirror")], 2) + [DUMMY_VOUT])

# input pair, ABBA in half-width units
PAIR = [DUMMY_VSS, ("mirror", "INP", "tail"), ("tail", "INN", "OUT"), ("OUT", "INN", "tail"),
        ("tail", "INP", "mirror"), DUMMY_VSS]

# bias diode inside the pair's tail units, TTTBBTTT in half-width units, the other tails outside
# Three dummies at each end bring the row out under the whole of XCC.
TAILS = [("tail", "IB", "VSS"), ("VSS", "IB", "tail"), ("tail", "IB", "VSS"), ("VSS", "IB", "IB"),
         ("IB", "IB", "VSS"), ("VSS", "IB", "tail"), ("tail", "IB", "VSS"), ("VSS", "IB", "tail")]
BIAS_ROW = [DUMMY_VSS] * 3 + halves("odown") + halves("stail") + TAILS + halves("otail") + [DUMMY_VSS] * 3

# start-up pair, XMS1 beside sixteen half-width units of XMS2
STARTUP_PAIR = repeat([("stail", "INN", "sreturn")], 16) + [("stail", "INP", "sdiode")]

# pull-down diode and limit, with the power-down switch and its leakage match side by side
PULL_DOWN = [("mirror", "VSS", "VSS"), ("VSS", "ofb", "ofb"), ("ofb", "ofb", "VSS"), ("VSS", "PDH", "OUT"),
             ("VSS", "ofb", "odown"), ("odown", "odown", "VSS"), ("VSS", "ofb", "odown")]

GROUPS = [
    ("n", "VSS", [(0.4, 30.0, PAIR)]),
    ("n", "VSS", [(0.5, 8.0, BIAS_ROW), (0.5, 64.0, halves("K")), (0.5, 2.0, STARTUP_PAIR),
                  (2.0, 2.0, [("oref", "INP", "otail"), ("otail", "INN", "osense")]), (0.5, 4.0, PULL_DOWN),
                  (0.5, 16.0, [("OUT", "odown", "VSS")]), (8.0, 1.0, repeat([("VOUT", "odown", "VSS")], 4))]),
    ("p", "VOUT", [(4.0, 10.0, LOAD_MIRROR)]),
    ("p", "VIN", [(1.0, 2.0, STARTUP_MIRRORS), (1.0, 0.5, OVERVOLTAGE_MIRRORS)]),
    ("p", "VOUT", [(4.0, 1.0, repeat([("VOUT", "OUT", "K")], 4)), (1.0, 4.0, [("VOUT", "OUT", "ofb")])]),
    ("p", "OUT", [(4.0, 1.0, repeat([("OUT", "K", "VSS")], 4))]),
]

# cap_cmim: side, name, top plate, bottom plate
CAPACITORS = [
    (51.0, "XCC", "OUT", "VSS"),
]

PORTS = ["VIN", "VSS", "VOUT", "INP", "INN", "OUT", "IB", "PDH", "SUP"]

# trunk order, supplies between the pair's inputs and its high-impedance nodes
TRUNKS = ["VIN", "sreturn", "sdiode", "SUP", "oref", "osense", "odown", "VOUT", "mirror", "INP", "VSS", "INN",
          "tail", "IB", "OUT", "K", "ofb", "stail", "otail", "PDH"]


if __name__ == "__main__":
    build("wenlo_ea", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_ea.gds", GROUPS, [], CAPACITORS, PORTS,
          TRUNKS)
