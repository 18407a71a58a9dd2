#!/usr/bin/env python3
"""Wenlo datasheet curves.

Runs the load, step and start benches at every corner of signoff/wenlo.toml and the loop and
psrr benches at typical, slow and fast, each with signoff sim, no mismatch and every block extracted, and plots
the waveforms that the benches write into their run folders. Writes small PNGs to doc/plots/.
Not part of CI.
"""
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/wenlo.toml"
RUNS = ROOT / "build/signoff"
OUT = ROOT / "doc/plots"
LOCKED = ("typ", "slow", "fast")


def corners():
    """The locked corners, then the project's own."""
    own = [entry["name"] for entry in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]
    return list(LOCKED) + [name for name in own if name not in LOCKED]


def simulate(bench, names, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "--samples", "0"]
    if at:
        command += ["--at", at]
    print("plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "row " not in result.stdout:
        sys.exit(f"plots: {bench} did not run:\n{result.stdout}{result.stderr}")


def wave(bench, folder, name, count=1):
    """Sweep and y columns of one wrdata file in a bench's run folder (a zero load may read 0 or 0.0)."""
    base = RUNS / f"wenlo.sim.{bench}/spec/{bench}"
    found = [base / f"{f}/{name}" for f in (folder, folder + ".0") if (base / f"{f}/{name}").is_file()]
    if not found:
        sys.exit(f"plots: {base / folder / name} is missing")
    path = found[0]
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def style(name):
    return {"lw": 1.6 if name in LOCKED else 0.8, "alpha": 1.0 if name in LOCKED else 0.6}


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"plots: {(OUT / name).relative_to(ROOT)}", flush=True)


def vout_against_load(names):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name in names:
        load, (vout,) = wave("load", name, "load_sweep.dat")
        axis.plot(1e3 * load, 1e3 * (vout - 0.9), label=name, **style(name))
    axis.set(xlabel="load current (mA)", ylabel="VOUT - 0.90 V (mV)", ylim=(-2, 2),
             title="DC output against load, every corner")
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, "vout_load.png")


def load_step(names):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name in names:
        time, (vout,) = wave("step", name, "step_wave.dat")
        keep = (time > 18e-6) & (time < 40e-6)
        axis.plot(1e6 * time[keep], vout[keep], label=name, **style(name))
    axis.set(xlabel="time (us)", ylabel="VOUT (V)", title="0 to 1 mA in 1 us at 20 us, 100 pF, every corner")
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, "load_step.png")


def start_up(names):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    for axis, load, label in zip(axes, ("0", "0.001"), ("no load", "1 mA")):
        for name in names:
            time, (vout,) = wave("start", f"{name}_iload_{load}", "start_wave.dat")
            axis.plot(1e6 * time, vout, label=name, **style(name))
        axis.axvline(10, color="0.5", lw=0.8, ls="--")
        axis.set(xlabel="time (us)", title=f"start-up after a 10 us ramp, {label}", xlim=(0, 60))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=6, ncol=2)
    save(figure, "startup.png")


def loop_gains():
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 5.0), sharex=True)
    for column, load, label in ((0, "0", "zero load"), (1, "0.001", "1 mA")):
        for name, colour in zip(LOCKED, ("C0", "C1", "C2")):
            for loop, dash in (("inner", "-"), ("outer", "--")):
                frequency, (gain, phase) = wave("loop", f"{name}_iload_{load}", f"loop_{loop}.dat", 2)
                keep = frequency <= 1e8
                axes[0, column].semilogx(frequency[keep], gain[keep], dash, color=colour, label=f"{loop}, {name}")
                axes[1, column].semilogx(frequency[keep], phase[keep], dash, color=colour)
        axes[0, column].set(title=f"loop gains at {label}", ylabel="gain (dB)", ylim=(-40, 80))
        axes[1, column].set(xlabel="frequency (Hz)", ylabel="phase (deg)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 1].legend(fontsize=6)
    save(figure, "loop_gain.png")


def rejection():
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, colour in zip(LOCKED, ("C0", "C1", "C2")):
        frequency, (value,) = wave("psrr", name, "psrr_curve.dat")
        axis.semilogx(frequency, value, color=colour, label=name)
    axis.plot([1e5], [20], "kv", label="20 dB at 100 kHz")
    axis.set(xlabel="frequency (Hz)", ylabel="rejection (dB)", ylim=(0, 90),
             title="supply rejection with 1 mA and 100 pF")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, "psrr.png")


def main():
    names = corners()
    if sys.argv[1:] == ["--replot"]:
        # plot again from the waveforms of the last runs
        vout_against_load(names)
        load_step(names)
        start_up(names)
        loop_gains()
        rejection()
        return
    simulate("load", names)
    vout_against_load(names)
    simulate("step", names)
    load_step(names)
    simulate("start", names)
    start_up(names)
    simulate("loop", list(LOCKED), "iload=0,1e-3")
    loop_gains()
    simulate("psrr", list(LOCKED))
    rejection()


if __name__ == "__main__":
    main()
