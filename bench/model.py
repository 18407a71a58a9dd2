#!/usr/bin/env python3
"""Wenlo model bench: block parameters, the model's prediction and the transistors' DC sweep.

Each parameter comes from a block bench run here, at this corner, on the netlists that signoff
supplies: the divider alone (beta, its current, its mismatch spread), the amplifier alone (gain,
offset and its spread at the control-gate level that the core needs, its current from VOUT),
and the core with the control gate held (I_C against the output current, and MC's VSG). The
amplifier and the core run again at both ends of the supply range for the supply term. Nothing
is read from an earlier run. The whole regulator's DC sweep is then compared with the model.
"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import probe  # noqa: E402
import wenlo_model  # noqa: E402

VREF = 0.6
SUPPLY_ENDS = (1.08, 1.32)
SAMPLES = 16  # fixed seeds 1 to 16 for the divider's and the amplifier's spreads
LOAD_STEP = 10e-6
CORE_TOP = 1.02e-3  # the core sweep covers 1 mA plus the divider's and the amplifier's currents

DIVIDER = """* Wenlo model: divider alone, from an ideal 0.9 V output
.include {header}
.include {cells}
VOUTS vout 0 0.9
XDIV vout fb 0 wenlo_div
.control
op
let beta = v(fb)/v(vout)
let i_div = -i(VOUTS)
print beta i_div
.endc
.end
"""

# The amplifier with its own bias block, the core's bias output into a diode like the core's,
# VOUT held at the target and INN swept through the reference. OUT carries MC's gate.
AMPLIFIER = """* Wenlo model: amplifier alone
.include {header}
.include {cells}
VSUP sup 0 {vin}
RSUP sup vin 1
VREFS ref 0 0.6
RREF ref inp 10k
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd
XBIAS vin 0 ib ibcore pdh pdl wenlo_bias
XCOREDIODE ibcore ibcore 0 0 sg13_lv_nmos w=3u l=8u
VOUTS vout 0 {vout}
VINN inn 0 0.6
XEA vin 0 vout inp inn out ib pdh sucopy wenlo_ea
XSUPDIODE sucopy sucopy 0 0 sg13_lv_nmos w=1u l=4u
XCL out 0 cap_cmim w=8.2u l=8.2u
.control
dc VINN {lo} {hi} {step}
wrdata {name}.dat v(out) i(VOUTS)
.endc
.end
"""

# The core with its bias block, the amplifier's bias output into a diode like the amplifier's,
# and the control gate held, first where VOUT lands at zero load, then moved to the target.
CORE = """* Wenlo model: core with the control gate held
.include {header}
.include {cells}
VSUP sup 0 {vin}
RSUP sup vin 1
VPD pdsrc 0 0
RPD pdsrc pd 1k
XPD vin 0 pd pdh pdl wenlo_pd
XBIAS vin 0 ibea ibcore pdh pdl wenlo_bias
XEADIODE ibea ibea 0 0 sg13_lv_nmos w=1u l=8u
VCT vctrl 0 {vctrl}
ILOAD vout 0 0
CLOAD vout 0 100p
XCORE vin 0 vout vctrl ibcore vg vg vg pdh pdl sucopy wenlo_core
* four units of the level shift's diode at the NC level read MC's current by a net name
ENC ncr 0 xcore.nc 0 1
VMC ncr ncm 0
XRN1 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN2 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN3 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
XRN4 ncm ncm 0 0 sg13_lv_nmos w=1u l=2u ng=1
.control
op
let vctrl_moved = {target} - (v(vout) - v(vctrl))
alter VCT dc = vctrl_moved
dc ILOAD 0 {top} {step}
wrdata {name}.dat v(vout) v(vctrl) i(VMC)
.endc
.end
"""

REGULATOR = """* Wenlo model: the whole regulator's DC sweep
.include {header}
.include {cells}
{top}
VSUP vsup 0 {vin}
RSUP vsup vin 1
VREFS vrefs 0 0.6
RREF vrefs vref 10k
ILOAD vout 0 0
CLOAD vout 0 100p
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDUT vin vout vref 0 pd wenlo
.control
dc ILOAD 0 1m {step}
wrdata {name}.dat v(vout)
.endc
.end
"""


def columns(path, count):
    """The y columns of an ngspice wrdata file with count vectors, and its sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        sys.exit(f"{path.name}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = re.sub(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\s*$",
                  r"\1\2_mismatch", header, flags=re.M | re.I)
    text, found = re.subn(r"^(\.option\s+.*?)seed=\d+", rf"\1seed={seed}", text, flags=re.M | re.I)
    if not found:
        text += f"\n.option seed={seed}\n"
    return text


def divider(work, header, cells, name="divider"):
    values = probe.run_deck(work, name, DIVIDER.format(header=header, cells=cells))
    return values["beta"], values["i_div"]


def amplifier(work, header, cells, vin, vout, vctrl0, name):
    """Offset at the output level vctrl0, the local gain there, and the current from VOUT."""
    lo, hi, step = VREF - 0.1, VREF + 0.1, 0.2e-3
    deck = AMPLIFIER.format(header=header, cells=cells, vin=vin, vout=vout, lo=lo, hi=hi, step=step, name=name)
    probe.run_deck(work, name, deck)
    inn, (out, iout) = columns(work / f"{name}.dat", 2)
    if not out.min() < vctrl0 < out.max():
        sys.exit(f"{name}: the amplifier's output never reaches {vctrl0:.4f} V over INN {lo:.3f} V to {hi:.3f} V")
    # OUT falls as INN rises; find where it crosses vctrl0 and take the slope there
    crossing = np.interp(-vctrl0, -out, inn)
    near = np.abs(inn - crossing) <= 1e-3
    if near.sum() < 5:
        sys.exit(f"{name}: too few sweep points near the crossing")
    slope = np.polyfit(inn[near], out[near], 1)[0]
    current = -float(np.interp(crossing, inn, iout))
    return {"vos": float(crossing - VREF), "gain": float(-slope), "i_ea": current}


def core(work, header, cells, vin, target, name):
    """I_C and VSG against the core's output current, with VCTRL held so VOUT lands on target."""
    deck = CORE.format(header=header, cells=cells, vin=vin, vctrl=target - 0.35, target=target,
                       top=CORE_TOP, step=LOAD_STEP / 2, name=name)
    probe.run_deck(work, name, deck)
    iout, (vout, vctrl, imc) = columns(work / f"{name}.dat", 3)
    return {"core_iout": iout.tolist(), "core_ic": imc.tolist(), "core_vsg": (vout - vctrl).tolist()}


def corner_params(work, header, cells, vin, beta, i_div, vos_sigma, beta_sigma, name):
    """One supply's full parameter set: the core first, for the level the amplifier must give."""
    target = VREF / beta
    sweeps = core(work, header, cells, vin, target, f"core_{name}")
    # the amplifier's output level that holds VOUT at the target with the core's zero-load current
    vctrl0 = target - float(wenlo_model.vsg(sweeps, wenlo_model.control_current(sweeps, i_div)))
    amp = amplifier(work, header, cells, vin, target, vctrl0, f"amplifier_{name}")
    return {"vref": VREF, "beta": beta, "beta_sigma": beta_sigma, "i_div": i_div, "vos_sigma": vos_sigma,
            "vctrl0": vctrl0, **amp, **sweeps}


def main():
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    header = header_path.read_text()
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER')}, VIN {vdd} V", flush=True)

    # divider alone, then its spread over fixed-seed mismatch samples
    beta, i_div = divider(work, header_path, cells)
    betas, offsets = [], []
    for seed in range(1, SAMPLES + 1):
        sample = work / f"mismatch_{seed}.spice"
        sample.write_text(mismatch_header(header, seed))
        betas.append(divider(work, sample, cells, f"divider_{seed}")[0])

    # the corner's own parameters, then the amplifier's spread at the same level
    params = corner_params(work, header_path, cells, vdd, beta, i_div, 0.0, float(np.std(betas, ddof=1)), "corner")
    for seed in range(1, SAMPLES + 1):
        sample = work / f"mismatch_{seed}.spice"
        found = amplifier(work, sample, cells, vdd, VREF / beta, params["vctrl0"], f"amplifier_{seed}")
        offsets.append(found["vos"])
    params["vos_sigma"] = float(np.std(offsets, ddof=1))

    # both supply ends, with the same divider and spreads
    params["supply_ends"] = [corner_params(work, header_path, cells, vin, beta, i_div, params["vos_sigma"],
                                           params["beta_sigma"], f"vin_{vin:.2f}".replace(".", "p"))
                             for vin in SUPPLY_ENDS if abs(vin - vdd) > 1e-6]
    (work / "model_params.json").write_text(json.dumps(params, indent=1))
    params = wenlo_model.load_params(work / "model_params.json")

    # the transistors' DC sweep of the whole regulator
    top = probe.subckt((ROOT / "ip" / "wenlo.spice").read_text(), "wenlo")
    probe.run_deck(work, "regulator", REGULATOR.format(header=header_path, cells=cells, top=top, vin=vdd,
                                                       step=LOAD_STEP, name="regulator"))
    iload, (vout_transistors,) = columns(work / "regulator.dat", 1)
    predicted = wenlo_model.vout(params, iload)
    terms = wenlo_model.error_terms(params, iload)
    vsg0, n_ut, ic0 = wenlo_model.vsg_law(params)

    print(f"beta = {params['beta']:.7f}")
    print(f"beta_sigma_ppm = {1e6 * params['beta_sigma'] / params['beta']:.3f}")
    print(f"gain = {params['gain']:.3f}")
    print(f"outer_gain_db = {20 * np.log10(params['gain'] * params['beta']):.3f}")
    print(f"vctrl0_v = {params['vctrl0']:.5f}")
    print(f"vos_sys_mv = {1e3 * params['vos']:.4f}")
    print(f"vos_sigma_mv = {1e3 * params['vos_sigma']:.4f}")
    print(f"i_div_ua = {1e6 * params['i_div']:.4f}")
    print(f"i_ea_ua = {1e6 * params['i_ea']:.4f}")
    print(f"vsg0_v = {vsg0:.5f}")
    print(f"vsg_slope_mv = {1e3 * n_ut:.3f}")
    print(f"ic0_ua = {1e6 * ic0:.4f}")
    print(f"vout_model_0_v = {predicted[0]:.6f}")
    print(f"vout_model_1m_v = {predicted[-1]:.6f}")
    print(f"vout_ckt_0_v = {vout_transistors[0]:.6f}")
    print(f"vout_ckt_1m_v = {vout_transistors[-1]:.6f}")
    for name in ("offset", "divider", "load", "supply", "total"):
        print(f"err_{name}_mv = {1e3 * terms[name]:.4f}")
    print(f"dc_error_mv = {1e3 * wenlo_model.dc_error(params, iload, vout_transistors):.4f}")


if __name__ == "__main__":
    main()
