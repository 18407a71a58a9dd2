#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"typ": ("mos_tt", 27), "slow": ("mos_ss", 0), "fast": ("mos_ff", 70)}
LENGTHS = ["0.13u", "0.5u", "1u", "2u", "4u", "8u"]
STEP = 0.005


def length_um(text):
    return float(text.rstrip("u"))


def run_ngspice(work, deck, what):
    """Run one deck in work with the kit's PSP models loaded; stop with what and the log on any error."""
    (work / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\n"
        f"osdi '{KIT}/osdi/psp103.osdi'\nosdi '{KIT}/osdi/psp103_nqs.osdi'\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        sys.exit(f"ngspice {what} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def sweep_one(corner, length):
    process, temp = CORNERS[corner]
    out = TABLES / corner / length
    out.mkdir(parents=True, exist_ok=True)
    deck = (Path(__file__).parent / "gmid_sweep.sp").read_text()
    for key, value in {"MODELS": KIT / "models", "PROCESS": process, "TEMP": temp,
                       "LENGTH": length}.items():
        deck = deck.replace("{%s}" % key, str(value))
    (out / "sweep.sp").write_text(deck)
    run_ngspice(out, "sweep.sp", f"sweep at {corner}, L={length}")
    tables = {}
    for device in ("nmos", "pmos"):
        near = np.loadtxt(out / f"{device}_near.txt", skiprows=1)
        far = np.loadtxt(out / f"{device}_far.txt", skiprows=1)
        tables[device] = np.stack([np.abs(near[:, 0]), np.abs(near[:, 1]), np.abs(far[:, 1])])
    return tables


def sweep_corner(corner):
    results = {length: sweep_one(corner, length) for length in LENGTHS}
    for device in ("nmos", "pmos"):
        np.savez(TABLES / corner / f"{device}.npz",
                 **{length: results[length][device] for length in LENGTHS})
    print(f"gm/ID tables written for {corner}", flush=True)


class Table:
    """One device type at one corner and length, 1 um wide, |VDS| = 0.3 V."""

    def __init__(self, device, corner, length):
        data = np.load(TABLES / corner / f"{device}.npz")[length]
        self.vgs, current, far = data
        self.length = length_um(length)
        self.id_w = current
        self.gm = np.gradient(current, self.vgs)
        self.gds = (far - current) / 0.05
        usable = (current > 1e-14) & (self.gm > 0)
        self.vgs, self.id_w, self.gm, self.gds = (
            self.vgs[usable], self.id_w[usable], self.gm[usable], self.gds[usable])
        self.gm_id = self.gm / self.id_w

    def at_gm_id(self, gm_id):
        """Current density (A per um), VGS and intrinsic gain at a gm/ID."""
        peak = int(np.argmax(self.gm_id))
        ratio = self.gm_id[peak:][::-1]
        if not ratio[0] <= gm_id <= ratio[-1]:
            raise ValueError(f"gm/ID {gm_id} is outside {ratio[0]:.1f} to {ratio[-1]:.1f} /V")
        pick = lambda values: float(np.interp(gm_id, ratio, values[peak:][::-1]))
        return {"id_w": pick(self.id_w), "vgs": pick(self.vgs),
                "gain": pick(self.gm / np.maximum(self.gds, 1e-18))}

    def at_density(self, id_w):
        """gm/ID and VGS at a current density in A per um."""
        logs = np.log(self.id_w)
        order = np.argsort(logs)
        pick = lambda values: float(np.interp(np.log(id_w), logs[order], values[order]))
        return {"gm_id": pick(self.gm_id), "vgs": pick(self.vgs),
                "gain": pick(self.gm / np.maximum(self.gds, 1e-18))}

    def peak_gm_id(self):
        return float(np.max(self.gm_id))


def table(device, corner, length):
    if not (TABLES / corner / f"{device}.npz").exists():
        sys.exit(f"no gm/ID table for {device} at {corner}: run python3 sizing/gmid.py first")
    return Table(device, corner, length)


def main():
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(sweep_corner, CORNERS))
    for corner in CORNERS:
        for device in ("nmos", "pmos"):
            for length in ("0.13u", "1u", "4u"):
                tab = table(device, corner, length)
                weak = tab.at_gm_id(20.0)
                print(f"{corner:4} {device} L={length:5} peak gm/ID {tab.peak_gm_id():5.1f} /V, "
                      f"at 20 /V: {weak['id_w']*1e9:8.2f} nA/um, VGS {weak['vgs']:.3f} V, "
                      f"gm/gds {weak['gain']:6.1f}")


if __name__ == "__main__":
    main()
