#!/usr/bin/env python3
"""Wenlo crossings table"""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
NOTES = ROOT / "doc" / "design_notes.rst"
START = ".. crossings table, written by bench/crossings.py"
END = ".. end of crossings table"

# shortest bench of each block, and the regulator benches that the review ran there
BENCHES = [
    ("bias", None),
    ("bias_held", None),
    ("ea", None),
    ("load", None),
    ("loop", "iload=0"),
    ("step", None),
    ("start", "iload=0,1e-3"),
]


def corners():
    text = (ROOT / CONFIG).read_text()
    return [entry["name"] for entry in tomllib.loads(text)["corner"]]


def run(bench, corner, at):
    """One bench at one corner; the rows of its table.md as (row, worst, unit, status)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "table.md"
    if result.returncode != 0 or not table.exists():
        return [(bench, "", "", "did not run: " + (result.stdout + result.stderr).strip().splitlines()[-1])]
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            sys.exit(f"unreadable line in {table}: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows.append((about.replace("\\|", "|"), f"{worst} {unit}", limit, status))
    if not rows:
        sys.exit(f"no rows in {table}")
    return rows


def main():
    names = corners()
    lines = [START, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Row", "     - Figure", "     - Limit", "     - Status"]
    for bench, at in BENCHES:
        for corner in names:
            if corner in ("typ", "slow", "fast"):
                continue
            print(f"crossings: {bench} at {corner}", flush=True)
            table = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "table.md"
            table.unlink(missing_ok=True)
            for about, figure, limit, status in run(bench, corner, at):
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {about}", f"     - {figure}",
                          f"     - {limit}", f"     - {status}"]
    lines += ["", END]

    # replace the old table in the design notes
    text = NOTES.read_text()
    if START in text:
        head, rest = text.split(START, 1)
        tail = rest.split(END, 1)[1]
        text = head + "\n".join(lines) + tail
    else:
        text = text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    NOTES.write_text(text)
    print(f"crossings: table written to {NOTES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
