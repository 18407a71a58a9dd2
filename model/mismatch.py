#!/usr/bin/env python3
"""Wenlo accuracy distribution: the model's 1,000 draws against the 40-sample transistor run.

At typical, slow and fast, the model bench gives each corner's parameters with the divider's
and the amplifier's mismatch spreads, and the load bench gives the transistors' output over 40
fixed-seed mismatch samples. The model draws the amplifier's offset and the divider's ratio
1,000 times from those spreads (fixed seed), predicts VOUT from 0 to 1 mA for each draw, and
takes the error's 3-sigma figure, |mean| + 3 sigma of the signed error at the worst load. The
same figure is taken from the 40 transistor samples, with their worst case. Both go into the
design notes. Not part of CI.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import notes  # noqa: E402
import wenlo_model  # noqa: E402

CONFIG = "signoff/wenlo.toml"
CORNERS = ("typ", "slow", "fast")
DRAWS = 1000
SEED = 1
LOADS = np.linspace(0.0, 1e-3, 101)
NOTES = ROOT / "doc" / "design_notes.rst"
START = ".. mismatch table, written by model/mismatch.py"
END = ".. end of mismatch table"
VALUE = re.compile(r"^(vout_0_v|vout_1m_v) = (\S+)$", re.M)


def simulate(bench, samples):
    """One bench at the three corners; stops if signoff reports no run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("mismatch: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "row " not in result.stdout:
        sys.exit(f"mismatch: {bench} did not run:\n{result.stdout}{result.stderr}")
    return result.stdout


def transistor_samples():
    """Signed VOUT errors at zero load and at 1 mA in each corner's mismatch samples, from their run logs."""
    found = {}
    base = ROOT / "build/signoff/wenlo.sim.load/spec/load"
    for corner in CORNERS:
        rows = []
        for log in sorted(base.glob(f"{corner}_sample_*/run.log")):
            values = dict(VALUE.findall(log.read_text()))
            if "vout_0_v" not in values or "vout_1m_v" not in values:
                sys.exit(f"mismatch: {log} has no vout_0_v or vout_1m_v")
            rows.append((float(values["vout_0_v"]) - 0.9, float(values["vout_1m_v"]) - 0.9))
        if len(rows) < 2:
            sys.exit(f"mismatch: {len(rows)} mismatch samples of the load bench at {corner}")
        found[corner] = np.array(rows)
    return found


def three_sigma(errors):
    """|mean| + 3 sigma of the signed error, at the worst load (rows are draws, columns loads)."""
    errors = np.asarray(errors, float)
    return float(np.max(np.abs(errors.mean(axis=0)) + 3.0 * errors.std(axis=0, ddof=1)))


def model_draws(params, rng):
    """Signed VOUT errors over the load sweep for each draw of offset and ratio."""
    offsets = rng.normal(params["vos"], params["vos_sigma"], DRAWS)
    ratios = rng.normal(params["beta"], params["beta_sigma"], DRAWS)
    return np.array([wenlo_model.vout(params, LOADS, vos=vos, beta=beta) - 0.9
                     for vos, beta in zip(offsets, ratios)])


def main():
    simulate("model", 0)
    simulate("load", None)
    transistors = transistor_samples()
    rng = np.random.default_rng(SEED)
    lines = [START, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Amplifier offset sigma", "     - Divider ratio sigma",
             "     - Model, 1,000 draws: 3-sigma / worst", "     - Transistors, 40 samples: 3-sigma / worst"]
    for corner in CORNERS:
        path = ROOT / f"build/signoff/wenlo.sim.model/spec/model/{corner}/model_params.json"
        params = wenlo_model.load_params(path)
        draws = model_draws(params, rng)
        samples = transistors[corner]
        lines += [f"   * - {corner}",
                  f"     - {1e3 * params['vos_sigma']:.3f} mV",
                  f"     - {1e6 * params['beta_sigma'] / params['beta']:.0f} ppm",
                  f"     - {1e3 * three_sigma(draws):.2f} / {1e3 * np.max(np.abs(draws)):.2f} mV",
                  f"     - {1e3 * three_sigma(samples):.2f} / {1e3 * np.max(np.abs(samples)):.2f} mV"]
        print(f"mismatch: {corner} model {1e3 * three_sigma(draws):.2f} mV, "
              f"transistors {1e3 * three_sigma(samples):.2f} mV", flush=True)
    lines += ["", END]
    notes.replace_block(NOTES, START, END, lines)
    print(f"mismatch: table written to {NOTES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
