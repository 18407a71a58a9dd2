#!/usr/bin/env python3
"""Wenlo power-down buffer layout"""
import sys

from prims import build

# gate capacitor, two 5 um fingers with source and drain on VIN
CAPACITOR = [("VIN", "PDF", "VIN")] * 2

# input inverter, filter switches, detector and output inverter
GROUPS = [
    ("p", "VIN", [(0.5, 4.0, [("PDN", "PD", "VIN")]), (0.5, 1.0, [("RT", "PDN", "VIN")]),
                  (1.2, 1.0, [("PDL", "PDF", "VIN")]), (1.0, 0.5, [("PDH", "PDL", "VIN")]), (5.0, 4.0, CAPACITOR)]),
    ("n", "VSS", [(0.15, 6.0, [("PDN", "PD", "VSS")]), (0.5, 0.13, [("PDF", "PDN", "VSS"), ("VSS", "PDL", "PDH")]),
                  (0.3, 1.0, [("PDL", "PDF", "VSS")])]),
]

# rhigh, 0.5 um wide: the filter resistor in sixteen bars, in its own VSS ring
BANKS = [
    (0.5, 16.0, [("RT", "PDF", 16)], "VSS"),
]

PORTS = ["VIN", "VSS", "PD", "PDH", "PDL"]

TRUNKS = ["VIN", "PD", "PDN", "RT", "PDF", "PDL", "PDH", "VSS"]


if __name__ == "__main__":
    build("wenlo_pd", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_pd.gds", GROUPS, BANKS, [], PORTS, TRUNKS)
