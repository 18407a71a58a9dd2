#!/usr/bin/env python3
"""Bench figures before and after a change"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures(log):
    """Every 'name = number' line of a run's log, the last value of each name."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def allowed(name, before):
    """1% of the figure, or 0.1 us for a time in us, whichever is larger."""
    margin = 0.01 * abs(before)
    return max(margin, 0.1) if name.endswith("_us") else margin


def log_of(run):
    """A deck's log, or a command bench's."""
    for name in ("run.log", "command.log"):
        if (run / name).exists():
            return run / name
    return None


def compare(before_dir, after_dir, bench):
    """Largest move of each figure over the runs found in both folders."""
    worst = {}
    before_runs = Path(before_dir) / "spec" / bench
    after_runs = Path(after_dir) / "spec" / bench
    for run in sorted(before_runs.iterdir()):
        mine, other = log_of(run), log_of(after_runs / run.name)
        if mine is None or other is None:
            continue
        old, new = figures(mine), figures(other)
        for name in old:
            if name not in new:
                worst.setdefault(name, [0.0, 0.0, "", True, 0])[3] = False
                continue
            move = new[name] - old[name]
            entry = worst.setdefault(name, [0.0, 0.0, "", True, 0])
            entry[4] += 1
            if entry[4] == 1 or abs(move) > abs(entry[0]):
                entry[:3] = [move, old[name], run.name]
            if abs(move) > allowed(name, old[name]):
                entry[3] = False
    return worst


def main(before_dir, after_dir, benches):
    failed = False
    print("| Bench | Figure | Runs | Largest move | Before | Where | Within 1% or 0.1 us |")
    print("|---|---|---|---|---|---|---|")
    for bench in benches:
        print(f"comparing {bench}", file=sys.stderr)
        for name, (move, before, where, ok, count) in sorted(compare(before_dir, after_dir, bench).items()):
            failed |= not ok
            print(f"| {bench} | {name} | {count} | {move:.4g} | {before:.6g} | {where} | {'yes' if ok else 'NO'} |")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: compare_figures.py BEFORE_OUT AFTER_OUT BENCH...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
