#!/usr/bin/env python3
"""Wenlo power-down buffer layout"""
import sys

from prims import build

# input inverter, then the output inverter
GROUPS = [
    ("p", "VIN", [(2.0, 1.0, [("PDL", "PD", "VIN")]), (1.0, 0.5, [("PDH", "PDL", "VIN")])]),
    ("n", "VSS", [(0.5, 1.0, [("PDL", "PD", "VSS")]), (0.5, 0.5, [("PDH", "PDL", "VSS")])]),
]

PORTS = ["VIN", "VSS", "PD", "PDH", "PDL"]

TRUNKS = ["VIN", "PD", "PDL", "PDH", "VSS"]


if __name__ == "__main__":
    build("wenlo_pd", sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo_pd.gds", GROUPS, [], [], PORTS, TRUNKS)
