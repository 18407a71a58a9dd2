#!/usr/bin/env python3
"""Wenlo power-down buffer layout"""
import sys

from prims import BESIDE, build

# gate capacitor, two 5 um fingers with source and drain on VIN
CAPACITOR = [("VIN", "PDF", "VIN")] * 2

# input inverter, filter switches, detector and output inverter
# The NMOS group sits on top, because it is narrower than the PMOS group, so the bank can rise beside both.
GROUPS = [
    ("n", "VSS", [(0.15, 6.0, [("PDN", "PD", "VSS")]), (0.5, 0.13, [("PDF", "PDN", "VSS"), ("VSS", "PDL", "PDH")]),
                  (0.3, 1.0, [("PDL", "PDF", "VSS")])]),
    ("p", "VIN", [(0.5, 4.0, [("PDN", "PD", "VIN")]), (0.5, 1.0, [("RT", "PDN", "VIN")]),
                  (1.2, 1.0, [("PDL", "PDF", "VIN")]), (1.0, 0.5, [("PDH", "PDL", "VIN")]), (5.0, 4.0, CAPACITOR)]),
]

# rhigh, 0.5 um wide: the filter resistor in eight 32 um bars, left of the PMOS group
BANKS = [
    (0.5, 32.0, [("RT", "PDF", 8)], BESIDE),
]

PORTS = ["VIN", "VSS", "PD", "PDH", "PDL"]

# trunks over the groups, PD first
# The order and the offset keep every trunk's via clear of a row's via on a short track of the same net, because
# two pads less than 0.2 um apart leave a Metal2 island under the minimum area.
TRUNKS = ["PD", "VIN", "PDN", "RT", "PDF", "PDL", "PDH", "VSS"]


if __name__ == "__main__":
    build("wenlo_pd", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_pd.gds", GROUPS, BANKS, [], PORTS, TRUNKS,
          over=1.2)
