#!/usr/bin/env python3
"""Wenlo characterisation off the specification's point"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import notes  # noqa: E402
from compare_figures import figures as logged  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/wenlo.toml"
OUT = ROOT / "build" / "curves"
PLOTS = ROOT / "doc" / "plots"
DATASHEET = ROOT / "doc" / "datasheet.rst"
START = ".. curves table, written by doc/tools/curves.py"
END = ".. end of curves table"
CORNERS = ["typ", "slow", "fast"]
CELLS = ["wenlo_pd", "wenlo_bias", "wenlo_ea", "wenlo_core", "wenlo_div"]

# the specification's step point, and the points around it
EDGE, CLOAD = "1u", "100p"
EDGES = ["0.1u", "0.3u", "1u", "3u"]
CLOADS = ["10p", "30p"]
STEP_FIGURES = ("undershoot_mv", "settle_us")
REGULATION_FIGURES = ("dropout_mv", "line_regulation_mv_v", "line_regulation_0_mv_v", "load_regulation_mv_ma")

UNITS = {"u": 1e-6, "n": 1e-9, "p": 1e-12}


def value_of(text):
    """A SPICE number with its suffix, as a float."""
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def simulate(name, bench, at=None, replot=False):
    """One signoff sim call into its own folder under build/curves, or with replot only that folder."""
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0", "-j", "2",
               "--out", str(out.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    if replot:
        print(f"curves: reading {out.relative_to(ROOT)}", flush=True)
        return out, subprocess.CompletedProcess(command, 0, "", "")
    print("curves: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    return out, result


def read(out, result, bench, folders, wanted):
    """Figures of each run folder, read from the run's own log; a run without all of them stops the script."""
    found = {}
    for key, folder in folders.items():
        log = out / "spec" / bench / folder / "run.log"
        values = logged(log) if log.is_file() else {}
        missing = [name for name in wanted if name not in values]
        if missing:
            tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
            sys.exit(f"curves: {bench} at {folder} gave no {', '.join(missing)} (see {log.relative_to(ROOT)}):\n"
                     + "\n".join(tail))
        found[key] = values
    return found


def sources(outs):
    """Which blocks the runs took extracted, from the netlists that signoff configured for each run."""
    extracted, schematic = set(), set()
    for out in outs:
        folder = out / "netlists"
        if not folder.is_dir():
            sys.exit(f"curves: {folder.relative_to(ROOT)} is missing")
        for cell in CELLS:
            if (folder / f"{cell}.spice").is_file():
                extracted.add(cell)
            elif (folder / f"{cell}.schematic.spice").is_file():
                schematic.add(cell)
            else:
                sys.exit(f"curves: no netlist of {cell} in {folder.relative_to(ROOT)}")
    if extracted & schematic:
        sys.exit("curves: the runs took " + ", ".join(sorted(extracted & schematic)) + " both ways")
    if not schematic:
        return "every block extracted"
    if not extracted:
        return "every block as its schematic"
    return (", ".join(cell for cell in CELLS if cell in extracted) + " extracted and "
            + ", ".join(cell for cell in CELLS if cell in schematic)
            + (" as schematics" if len(schematic) > 1 else " as its schematic"))


def run_step(replot):
    """Undershoot and settling at each edge (100 pF) and each capacitance (1 us edge), keyed by (edge, cload)."""
    points = {}
    out_edge, result = simulate("step_edge", "step", "edge=" + ",".join(EDGES), replot)
    folders = {(corner, edge, CLOAD): f"{corner}_edge_{edge}" for corner in CORNERS for edge in EDGES}
    points.update(read(out_edge, result, "step", folders, STEP_FIGURES))

    out_cap, result = simulate("step_cap", "step", "cload=" + ",".join(CLOADS), replot)
    folders = {(corner, EDGE, cload): f"{corner}_cload_{cload}" for corner in CORNERS for cload in CLOADS}
    points.update(read(out_cap, result, "step", folders, STEP_FIGURES))
    return points, [out_edge, out_cap]


def run_regulation(replot):
    out, result = simulate("regulation", "regulation", replot=replot)
    return read(out, result, "regulation", {corner: corner for corner in CORNERS}, REGULATION_FIGURES), out


def plot(points, axis_name, values, scale, label, file_name, title):
    """Undershoot and settling against one quantity, one curve a corner, the specification's point marked."""
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    spec_x = scale * value_of(EDGE if axis_name == "edge" else CLOAD)
    for axis, name, unit, limit in ((axes[0], "undershoot_mv", "undershoot (mV)", 200),
                                    (axes[1], "settle_us", "settling within 10 mV (us)", 10)):
        highest = limit
        for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
            keys = [(corner, value, CLOAD) if axis_name == "edge" else (corner, EDGE, value) for value in values]
            x = [scale * value_of(value) for value in values]
            y = [points[key][name] for key in keys]
            highest = max(highest, *y)
            axis.plot(x, y, "o-", color=colour, ms=3.5, lw=1.4, label=corner)
        axis.plot([spec_x] * len(CORNERS), [points[(corner, EDGE, CLOAD)][name] for corner in CORNERS], "s", ms=8,
                  mfc="none", mec="k", mew=1.0, label="specification's point")
        axis.axvline(spec_x, color="0.4", lw=0.8, ls="--")
        axis.axhline(limit, color="0.4", lw=0.8, ls=":")
        ends = [scale * value_of(values[0]), scale * value_of(values[-1])]
        axis.set(xscale="log", xlabel=label, ylabel=unit, ylim=(0, 1.12 * highest),
                 xlim=(min(ends) / 1.3, max(ends) * 1.3))
        axis.set_xticks([scale * value_of(value) for value in values],
                        [f"{scale * value_of(value):g}" for value in values])
        axis.minorticks_off()
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / file_name, dpi=90)
    plt.close(figure)
    print(f"curves: {(PLOTS / file_name).relative_to(ROOT)}", flush=True)


def rows(cells):
    """The lines of one list-table row."""
    return [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]


def table(points, regulation, source):
    """The datasheet's block, a sentence naming the run and two list-tables."""
    lines = [START, "",
             "These figures come from run C (``make curves``), ``signoff sim`` on ``signoff/wenlo.toml`` at typical, "
             f"slow and fast with no mismatch, {source}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += rows(["Load edge", "Load capacitance", "Undershoot, typ / slow / fast", "Settling, typ / slow / fast",
                   "Point"])
    order = [(edge, CLOAD) for edge in EDGES] + [(EDGE, cload) for cload in CLOADS]
    for edge, cload in order:
        under = " / ".join(f"{points[(corner, edge, cload)]['undershoot_mv']:.0f}" for corner in CORNERS)
        settle = " / ".join(f"{points[(corner, edge, cload)]['settle_us']:.2f}" for corner in CORNERS)
        if (edge, cload) == (EDGE, CLOAD):
            status = "the specification's step row"
        else:
            status = "characterisation only"
        lines += rows([f"{value_of(edge) * 1e6:g} us", f"{value_of(cload) * 1e12:g} pF", f"{under} mV",
                       f"{settle} us", status])
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    lines += rows(["Figure", "Condition", "Typical", "Slow", "Fast"])
    for name, about, condition, unit, digits in (
            ("dropout_mv", "Dropout", "1 mA", "mV", 1),
            ("line_regulation_mv_v", "Line regulation", "1.08 V to 1.32 V, 1 mA", "mV/V", 3),
            ("line_regulation_0_mv_v", "Line regulation", "1.08 V to 1.32 V, no load", "mV/V", 3),
            ("load_regulation_mv_ma", "Load regulation", "0 to 1 mA, the corner's supply", "mV/mA", 3)):
        lines += rows([about, condition] + [f"{regulation[corner][name]:.{digits}f} {unit}" for corner in CORNERS])
    return lines + ["", END]


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # run the step at each edge and capacitance, then the DC sweeps; --replot reads the last runs again
    replot = sys.argv[1:] == ["--replot"]
    points, outs = run_step(replot)
    regulation, out = run_regulation(replot)
    source = sources(outs + [out])

    # plot against the edge and against the capacitance
    plot(points, "edge", EDGES, 1e6, "load edge, 0 to 1 mA (us)", "step_edge.png",
         "0 to 1 mA step into 100 pF against its edge")
    plot(points, "cload", CLOADS + [CLOAD], 1e12, "load capacitance (pF)", "step_cap.png",
         "0 to 1 mA step with a 1 us edge against the load capacitance")

    # print every figure, then write the datasheet's block
    for (corner, edge, cload), values in sorted(points.items()):
        print(f"curves: step {corner} edge {edge} cload {cload}: undershoot {values['undershoot_mv']:.1f} mV, "
              f"settling {values['settle_us']:.2f} us")
    for corner in CORNERS:
        print(f"curves: regulation {corner}: " + ", ".join(f"{name} {regulation[corner][name]:.4g}"
                                                        for name in REGULATION_FIGURES))
    notes.replace_block(DATASHEET, START, END, table(points, regulation, source))
    print(f"curves: table written to {DATASHEET.relative_to(ROOT)} ({source})")


if __name__ == "__main__":
    main()
