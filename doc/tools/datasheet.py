#!/usr/bin/env python3
"""Wenlo datasheet tables.

Reads the figures that the last `signoff run` of each configuration left in
build/signoff/NAME/spec/values.csv, with each row's limit from the configuration and its
locked limits, and writes the datasheet's generated tables into doc/datasheet.rst between
their comment lines. The prose around them is written by hand. Not part of CI.
"""
import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import notes  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SHEET = ROOT / "doc" / "datasheet.rst"
LOCKED = ("typ", "slow", "fast")
CONFIGS = ("wenlo", "core", "bias", "ea", "div", "pd", "top")

# the drawn cell of each configuration
CELLS = {"core": "wenlo_core", "bias": "wenlo_bias", "ea": "wenlo_ea", "div": "wenlo_div", "pd": "wenlo_pd",
         "top": "wenlo"}

# where each bench's figure comes from
BLOCK_BENCHES = {"bias": "bias", "bias_held": "bias", "bias_ramp": "bias", "ea": "amplifier"}

# rows whose bench has no load on VOUT, with their standing at 1 mA
ZERO_LOAD = {"noise": "missed at 1 mA at slow, ss_hi and ff_wcs"}


def rows_of(name):
    """The configuration's rows in order, with limits, units and flags, and its corner names."""
    config = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = [c["name"] for c in limits.get("corner", []) + config.get("corner", [])]
    return rows, corners


def figures(name):
    """Each row's (value, unit, where) items by corner, from the run's values.csv."""
    path = ROOT / f"build/signoff/{name}/spec/values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run signoff run signoff/{name}.toml first")
    found = defaultdict(lambda: defaultdict(list))
    with path.open() as handle:
        for item in csv.DictReader(handle):
            found[item["row"]][item["where"].split()[0]].append((float(item["value"]), item["unit"], item["where"]))
    return found


def margin(row, value):
    """Distance to the nearer bound, in the row's unit; negative where the row is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, items):
    return min(items, key=lambda item: margin(row, item[0]))


def unit_of(row):
    """The row's unit, with a plain ratio's "1" left out."""
    unit = row.get("unit", "")
    return "" if unit == "1" else unit


def limit_text(row):
    unit = unit_of(row)
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".rstrip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".rstrip()
    return f"at most {row['max']:g} {unit}".rstrip()


def source(config, row):
    bench = row["figure"].split(".")[0]
    if config == "top":
        return "whole IP extracted from the assembled top"
    if config in CELLS:
        return f"{CELLS[config]} extracted, other blocks schematic"
    if bench == "model":
        return "model against the extracted blocks"
    if bench in BLOCK_BENCHES:
        return f"extracted {BLOCK_BENCHES[bench]} block alone"
    return "every block extracted"


def number(value):
    return f"{value:.4g}"


def label(name):
    return f"{name} (zero load)" if name in ZERO_LOAD else name


def status(row, figure):
    verdict = "met" if figure >= 0 else "missed"
    if row["name"] in ZERO_LOAD:
        verdict += " at zero load" + (f", {ZERO_LOAD[row['name']]}" if figure >= 0 else "")
    if row.get("stretch"):
        return "stretch, " + verdict
    if figure < 0 and row.get("out_of_reach"):
        return verdict + ", out of reach"
    return verdict


def tables(config):
    rows, corners = rows_of(config)
    found = figures(config)
    crossings = [name for name in corners if name not in LOCKED]
    main = [".. list-table::", "   :header-rows: 1", "",
            "   * - Row", "     - Limit", "     - Typical", "     - Slow", "     - Fast",
            "     - Worst crossing", "     - Worst margin", "     - Status", "     - Source"]
    detail = [".. list-table::", "   :header-rows: 1", "", "   * - Row"] + [f"     - {name}" for name in crossings]
    for row in rows:
        name = row["name"]
        by_corner = found.get(name)
        if not by_corner:
            sys.exit(f"datasheet: row {name} has no figure in build/signoff/{config}/spec/values.csv")
        cells = []
        for corner in LOCKED:
            cells.append(number(worst(row, by_corner[corner])[0]) if corner in by_corner else "not judged")
        judged = [worst(row, by_corner[c]) for c in crossings if c in by_corner]
        if judged:
            value, _, where = worst(row, judged)
            crossing = f"{number(value)} ({where.split()[0]})"
        else:
            crossing = "not judged" if crossings else "no crossing in this configuration"
        every = [item for items in by_corner.values() for item in items]
        value = worst(row, every)[0]
        unit = unit_of(row)
        main += [f"   * - {label(name)}", f"     - {limit_text(row)}"] + [f"     - {cell}" for cell in cells]
        main += [f"     - {crossing}", f"     - {number(margin(row, value))} {unit}".rstrip(), f"     - {status(row, margin(row, value))}",
                 f"     - {source(config, row)}"]
        if judged:
            detail += [f"   * - {label(name)}"] + [f"     - {number(worst(row, by_corner[c])[0]) if c in by_corner else '-'}"
                                            for c in crossings]
    return main, detail if len(detail) > 4 + len(crossings) else []


def area_table():
    """Each drawn cell's bounding box, as its configuration's last run reported it."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Area", "     - Source"]
    for config, cell in CELLS.items():
        report = ROOT / f"build/signoff/{config}/report.json"
        if not report.is_file():
            sys.exit(f"datasheet: {report} is missing; run signoff run signoff/{config}.toml first")
        area = json.loads(report.read_text())["figures"][f"{cell}.area_um2"]
        where = "assembled top, bounding box" if config == "top" else "drawn layout, bounding box"
        lines += [f"   * - {cell}", f"     - {area:,.0f} um2", f"     - {where}, signoff/{config}.toml"]
    return lines


def main():
    start, end = ".. area table, written by doc/tools/datasheet.py", ".. end of area table"
    notes.replace_block(SHEET, start, end, [start, ""] + area_table() + ["", end])
    for config in CONFIGS:
        main_table, detail = tables(config)
        start, end = f".. {config} table, written by doc/tools/datasheet.py", f".. end of {config} table"
        notes.replace_block(SHEET, start, end, [start, ""] + main_table + [""] + detail + ["", end])
        print(f"datasheet: {config} tables written to {SHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
