#!/usr/bin/env python3
"""Wenlo supply rejection by entry path.

Each group of devices gets its own VIN node. The ripple is put on one group's VIN at a time,
with every other group's VIN clean, under the psrr bench's conditions (1 mA, 100 pF). The
regulator is linear at these levels, so the groups' phasors add up to the whole rejection,
and the bench prints that sum against a run with the ripple on every group at once.

The core is split by each device's gate net, so the same rules read the schematic and the
extracted netlist (whose devices are renumbered but whose nets keep their names).
"""
import cmath
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import probe  # noqa: E402

FREQS = {"10k": 1e4, "100k": 1e5, "1meg": 1e6}

# core PMOS with a terminal on VIN, named by gate net (and by the other diffusion for VG)
BY_GATE = {
    "nd": "dynamic",
    "ndb": "dynamic_bias",
    "ndt": "dynamic_twin",
    "nl": "pullup",
    "vrep": "replica",
    "vrb": "replica",
    "pdl": "pd_switch",
    "vin": "dummy",
}
BY_DRAIN_ON_VG = {"vout": "pass", "xs": "sense", "vin": "dummy"}

# blocks whose whole VIN is one group
BLOCKS = {"wenlo_pd": "pd_buffer", "wenlo_bias": "bias", "wenlo_ea": "amplifier"}

GROUPS = ["pass", "sense", "dynamic", "dynamic_twin", "dynamic_bias", "pullup", "replica", "compensation", "pd_switch", "dummy", "wiring",
          "bias", "amplifier", "pd_buffer"]

DECK = """* Wenlo supply rejection by entry path
.include {header}
{cells}
{core}
{top}
VSUP vsup 0 {{vdd}}
RSUP vsup vin 1
{ripple}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 1m
CLOAD vout 0 100p
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT {pins} vout vref 0 pd wenlo_entry

.control
save v(vout)
{runs}
.endc
.end
"""

def group_of(tokens):
    """The entry group of one core instance line, or None if it has no terminal on VIN."""
    nets = [t.lower() for t in tokens[1:]]
    if tokens[0][0].upper() == "C":
        return "wiring" if "vin" in nets[:2] else None
    model = next((t.lower() for t in tokens[1:] if t.lower().startswith(("sg13_lv_", "rhigh", "cap_cmim"))), "")
    if model in ("rhigh", "cap_cmim"):
        return "compensation" if "vin" in nets[:2] else None
    if not model.startswith("sg13_lv_"):
        if "vin" in nets[:3]:
            raise ValueError(f"{tokens[0]}: a {model or 'device'} on VIN has no entry group")
        return None
    drain, gate, source, bulk = nets[:4]
    if "vin" not in (drain, source, bulk):
        return None
    if model != "sg13_lv_pmos":
        raise ValueError(f"{tokens[0]}: an NMOS on VIN has no entry group")
    if gate == "vg":
        other = source if drain == "vin" else drain
        if other in BY_DRAIN_ON_VG:
            return BY_DRAIN_ON_VG[other]
    elif gate in BY_GATE:
        return BY_GATE[gate]
    raise ValueError(f"{tokens[0]}: a PMOS on VIN with gate {gate} has no entry group")


def split_core(text):
    """The core with one VIN port per entry group, and the groups that it uses."""
    body = probe.subckt(text, "wenlo_core")
    lines = body.splitlines()
    header = lines[0].split()
    ports = header[2:]
    if ports[0].upper() != "VIN":
        raise ValueError("the core's first port is not VIN")
    used = []
    out = []
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        if tokens[0].startswith("+"):
            raise ValueError("continuation lines are not read")
        group = group_of(tokens)
        if group is not None:
            if group not in used:
                used.append(group)
            tokens = [f"VIN_{group}" if t.upper() == "VIN" else t for t in tokens]
        out.append(" ".join(tokens))
    core_groups = [g for g in GROUPS if g in used]
    head = " ".join([".subckt", "wenlo_core_entry"] + [f"VIN_{g}" for g in core_groups] + ports[1:])
    return "\n".join([head] + out + [".ends wenlo_core_entry"]), core_groups


def split_top(text, core_groups):
    """The top with each block's VIN, and the core's groups, brought out as pins."""
    body = probe.subckt(text, "wenlo")
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    header = lines[0].split()
    if header[2].upper() != "VIN":
        raise ValueError("the top's first port is not VIN")
    groups = list(core_groups)
    out = []
    for line in lines[1:-1]:
        tokens = line.split()
        cell = tokens[-1].lower()
        ports = tokens[1:-1]
        if cell == "wenlo_core":
            if ports[0].upper() != "VIN":
                raise ValueError("the core instance's first port is not VIN")
            ports = [f"VIN_{g}" for g in core_groups] + ports[1:]
            cell = "wenlo_core_entry"
        elif cell in BLOCKS:
            ports = [f"VIN_{BLOCKS[cell]}" if p.upper() == "VIN" else p for p in ports]
            groups.append(BLOCKS[cell])
        elif any(p.upper() == "VIN" for p in ports):
            raise ValueError(f"block {cell} is on VIN but has no entry group")
        out.append(" ".join([tokens[0]] + ports + [cell]))
    groups = [g for g in GROUPS if g in groups]
    head = " ".join([".subckt", "wenlo_entry"] + [f"VIN_{g}" for g in groups] + header[3:])
    return "\n".join([head] + out + [".ends wenlo_entry"]), groups


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells_file = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"entry bench at {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    cells = Path(cells_file).read_text()
    core, core_groups = split_core(cells)
    top, groups = split_top((ROOT / "ip" / "wenlo.spice").read_text(), core_groups)

    # one clean source per group; the last run puts the ripple on all of them
    ripple = "\n".join(f"VR_{g} vin_{g} vin dc 0 ac 0" for g in groups)
    pins = " ".join(f"vin_{g}" for g in groups)
    # one one-point sweep a frequency, so each reading sits exactly at its frequency
    runs = []
    for group in groups + ["all"]:
        names = groups if group == "all" else [group]
        block = "".join(f"alter vr_{g} acmag=1\n" for g in names)
        for label, freq in FREQS.items():
            block += f"ac lin 1 {freq} {freq}\n"
            block += f"let re_{group}_{label} = real(v(vout))\nlet im_{group}_{label} = imag(v(vout))\n"
            block += f"print re_{group}_{label} im_{group}_{label}\n"
        block += "".join(f"alter vr_{g} acmag=0\n" for g in names)
        runs.append(block)

    # signoff's netlist file is included as it stands; the core's entry copy sits beside it
    deck = DECK.format(header=header, cells=f".include {cells_file}", core=core, top=top, ripple=ripple, pins=pins,
                       runs="\n".join(runs))
    values = probe.run_deck(work, "entry", deck)

    for label in FREQS:
        total = 0j
        for group in groups + ["all"]:
            key = f"{group}_{label}"
            if f"re_{key}" not in values or f"im_{key}" not in values:
                sys.exit(f"no reading for {key}; see entry.log in {work}")
            h = complex(values[f"re_{key}"], values[f"im_{key}"])
            if group == "all":
                whole = h
                continue
            total += h
            if label == "100k":
                print(f"{group}_db = {-20 * math.log10(abs(h)):.3f}")
                print(f"{group}_deg = {math.degrees(cmath.phase(h)):.2f}")
        print(f"psrr_{label}_db = {-20 * math.log10(abs(whole)):.3f}")
        if label == "100k":
            print(f"psrr_100k_deg = {math.degrees(cmath.phase(whole)):.2f}")
            print(f"sum_error = {abs(total - whole) / abs(whole):.5f}")
            print(f"magnitude_sum = {sum(abs(complex(values[f're_{g}_100k'], values[f'im_{g}_100k'])) for g in groups):.4f}")


if __name__ == "__main__":
    main()
