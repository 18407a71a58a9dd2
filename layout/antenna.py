#!/usr/bin/env python3
"""Wenlo antenna check"""
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def violations(report):
    """Count a KLayout report's items by rule; an unreadable report raises."""
    root = ElementTree.parse(report).getroot()
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{report} is no KLayout report")
    return Counter(item.findtext("category", "").strip("'") for item in root.find("items").iter("item"))


def check(gds, cell, work):
    """Run the kit's antenna rules on one cell and return its violations by rule."""
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*_antenna.lyrdb"):
        old.unlink()
    result = subprocess.run([sys.executable, str(DECK), f"--path={gds}", f"--topcell={cell}", f"--run_dir={work}",
                             "--antenna_only", "--mp=1"], capture_output=True, text=True)
    (work / "antenna.log").write_text(result.stdout + result.stderr)
    reports = list(work.glob("*_antenna.lyrdb"))
    if result.returncode != 0 or len(reports) != 1:
        raise RuntimeError(f"the antenna deck did not run on {gds}; see {work / 'antenna.log'}")
    return violations(reports[0])


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo.gds")
    found = check(gds.resolve(), gds.stem, Path("build/antenna").resolve())
    for rule, count in sorted(found.items()):
        print(f"antenna: {count} violations of {rule} in {gds.stem}")
    print(f"antenna: {sum(found.values())} violations in {gds.stem}")
    sys.exit(1 if found else 0)
