#!/usr/bin/env python3
"""Wenlo supply rejection by entry path, as a table in the design notes"""
import subprocess
from pathlib import Path

import notes
from compare_figures import figures as logged

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/wenlo.toml"
NOTES = ROOT / "doc" / "design_notes.rst"
START = ".. entry-path table, written by doc/tools/entry.py"
END = ".. end of entry-path table"
CORNERS = ["typ", "slow", "fast"]

# the bench's groups in the order of the table, with what each one holds
GROUPS = [
    ("pass", "pass device MP"),
    ("sense", "sense finger XMS"),
    ("dynamic", "dynamic sink XMD"),
    ("dynamic_twin", "dynamic sink's twin XMDT"),
    ("dynamic_bias", "dynamic sink's bias diodes and the reset's pull-up"),
    ("pullup", "level-shift pull-up XMU"),
    ("replica", "replica XMR and VG conductance XMG"),
    ("compensation", "8 pF branch's VIN end"),
    ("pd_switch", "power-down pull-ups"),
    ("dummy", "pass row's dummies"),
    ("wiring", "extracted wiring capacitance to VIN"),
    ("bias", "bias block"),
    ("amplifier", "error amplifier"),
    ("pd_buffer", "power-down buffer"),
]

RUNS = ROOT / "build" / "signoff" / "wenlo.sim.entry" / "spec" / "entry"


def run():
    """The entry bench at each corner, as {corner: {figure: value}}, read from each run's own log.

    signoff prints only the first figures of a run on its summary line, so the table reads the
    bench's log in its run folder.
    """
    command = ["signoff", "sim", CONFIG, "entry", "--corner", ",".join(CORNERS), "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for corner in CORNERS:
        log = RUNS / corner / "command.log"
        if log.is_file():
            found = logged(log)
            if "psrr_100k_db" in found and "magnitude_sum" in found:
                figures[corner] = found
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing or result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise SystemExit("entry bench gave no figures at " + ", ".join(missing or ["some corner"]) + ":\n"
                         + "\n".join(tail))
    return figures


def main():
    figures = run()
    head = ["   * - Entry path"] + [f"     - {corner}" for corner in CORNERS]
    lines = [START, "", ".. list-table::", "   :header-rows: 1", ""] + head
    for group, about in GROUPS:
        if not any(f"{group}_db" in figures[corner] for corner in CORNERS):
            continue
        cells = []
        for corner in CORNERS:
            values = figures[corner]
            if f"{group}_db" in values:
                cells.append(f"{values[f'{group}_db']:.1f} dB at {values[f'{group}_deg']:.0f} deg")
            else:
                cells.append("not present")
        lines += [f"   * - {about}"] + [f"     - {cell}" for cell in cells]
    lines += ["   * - all paths together"] + [
        f"     - {figures[c]['psrr_100k_db']:.1f} dB at {figures[c]['psrr_100k_deg']:.0f} deg" for c in CORNERS]
    lines += ["   * - sum of the paths' magnitudes, a fraction of the ripple"] + [
        f"     - {figures[c]['magnitude_sum']:.3f}" for c in CORNERS]
    lines += ["   * - rejection at 10 kHz / 1 MHz, all paths"] + [
        f"     - {figures[c]['psrr_10k_db']:.1f} / {figures[c]['psrr_1meg_db']:.1f} dB" for c in CORNERS]
    lines += ["", END]
    notes.replace_block(NOTES, START, END, lines)
    print(f"entry: table written to {NOTES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
