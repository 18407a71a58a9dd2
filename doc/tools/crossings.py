#!/usr/bin/env python3
"""Wenlo crossings table"""
import re
import subprocess
import tomllib
from pathlib import Path

import notes

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/wenlo.toml"
NOTES = ROOT / "doc" / "design_notes.rst"
START = ".. crossings table, written by doc/tools/crossings.py"
END = ".. end of crossings table"

# shortest bench of each block, and the regulator benches that the review ran there
BENCHES = [
    ("bias", None),
    ("bias_held", None),
    ("pd", None),
    ("ea", None),
    ("load", None),
    ("loop", "iload=0"),
    ("step", None),
    ("start", "iload=0,1e-3"),
]

ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S+) \(")


def corners():
    text = (ROOT / CONFIG).read_text()
    return [entry["name"] for entry in tomllib.loads(text)["corner"]]


def own_corners():
    """Rows that name their own corners, which a crossing does not judge."""
    rows = {}
    for name in ("signoff/wenlo.limits.toml", "signoff/wenlo.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if "corners" in spec:
                rows[spec["name"]] = spec["corners"]
    return rows


def verdicts(output):
    """Each row's figure and status from signoff's printed verdicts, a missed one first."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unreadable verdict: {line}")
        name, status, value, unit = match.groups()
        if status == "missed" or name not in found:
            found[name] = (f"{float(value):.4g} {unit}", status)
    return [(name, figure, status) for name, (figure, status) in found.items()]


def run(bench, corner, at):
    """One bench at one corner, as (name, figure, status) rows."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = verdicts(result.stdout)
    if not rows:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        return [("", "", "did not run: " + lines[-1])]
    return rows


def main():
    names = [name for name in corners() if name not in ("typ", "slow", "fast")]
    restricted = own_corners()
    lines = [START, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Rows"]
    for bench, at in BENCHES:
        for corner in names:
            print(f"crossings: {bench} at {corner}", flush=True)
            cells = []
            for name, figure, status in run(bench, corner, at):
                if name in restricted:
                    status = "not judged, the row holds at " + " and ".join(restricted[name])
                cells.append(f"{name} {figure}, {status}".strip())
            lines += [f"   * - {bench}", f"     - {corner}", "     - " + "; ".join(cells)]
    lines += ["", END]

    # replace the old table in the design notes
    notes.replace_block(NOTES, START, END, lines)
    print(f"crossings: table written to {NOTES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
