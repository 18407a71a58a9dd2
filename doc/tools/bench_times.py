#!/usr/bin/env python3
"""Simulation time by bench"""
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from a run folder's first file to its last, which is one ngspice run or command."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times) if times else 0.0


def main(out):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        sys.exit(f"no runs under {spec}")
    rows, total = [], 0.0

    # sum each bench's runs
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        seconds = [run_seconds(run) for run in runs]
        rows.append((sum(seconds), bench.name, len(runs), max(seconds, default=0.0)))
        total += sum(seconds)
        print(f"read {bench.name}: {len(runs)} runs", file=sys.stderr)

    # longest first, with each bench's share
    print("| Bench | Runs | Seconds | Share | Longest run, s |")
    print("|---|---|---|---|---|")
    for seconds, name, count, longest in sorted(rows, reverse=True):
        print(f"| {name} | {count} | {seconds:.0f} | {100*seconds/total:.1f}% | {longest:.1f} |")
    print(f"| all | {sum(row[2] for row in rows)} | {total:.0f} | 100% | |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wenlo")
