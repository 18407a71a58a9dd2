#!/usr/bin/env python3
"""Wenlo typical results table"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "wenlo.toml"
RUNS = ROOT / "build" / "signoff"
BAR = re.compile(r"(?<!\\)\|")


def own_corners():
    """Rows with their own corner list, keyed by the words that table.md shows for them."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    found = {}
    for spec in limits.get("spec", []) + config.get("spec", []):
        if "corners" in spec:
            found[spec.get("about", spec["name"])] = (spec["name"], spec["corners"])
    return found


def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in BAR.split(line.strip())[1:-1]]


def main(benches):
    own = own_corners()
    header, shown, left_out = [], [], []

    # keep the rows that apply at typical
    for bench in benches:
        lines = (RUNS / f"wenlo.sim.{bench}" / "spec" / "table.md").read_text().splitlines()
        header = lines[:2]
        for line in lines[2:]:
            name, corners = own.get(cells(line)[0], (None, ["typ"]))
            if "typ" in corners:
                shown.append(line)
            else:
                left_out.append(f"{name} ({bench}) is left out, because it is judged at {', '.join(corners)} only")

    # print the table, then the rows left out
    print("\n".join(header + shown))
    if left_out:
        print()
        print("\n".join(left_out))

    # fail on a row without a figure
    missing = [cells(line)[0] for line in shown if cells(line)[-1].startswith("not measured")]
    if missing:
        print(f"\ntyp: {len(missing)} of {len(shown)} rows not measured")
        print("\n".join(missing))
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
