"""Wenlo DC error-budget model.

The error amplifier and the flipped-voltage follower, each as one equation:

    VCTRL = VCTRL0 + A (VREF + Vos - beta VOUT)          amplifier, linear about VCTRL0
    VOUT  = VCTRL + VSG(MC, I_C(I_out))                   follower
    I_out = I_L + I_div + I_ea                            the core's output current

so that

    VOUT = (A (VREF + Vos) + VCTRL0 + VSG) / (1 + A beta).

VCTRL0 is the amplifier's output level at which its offset Vos is taken, VSG(MC, I) is the
control transistor's weak-inversion law VSG0 + n Ut ln(I / I_C0), and I_C(I_out) is the
control current that the core draws at each output current. I_div and I_ea are the divider's
and the amplifier's currents from VOUT. Every parameter comes from a block bench at the
corner in question (bench/model.py), through one parameter file.

The untrimmed error against the 0.90 V target splits into four terms, each a worst case:

    offset   A / (1 + A beta) (|Vos| + 3 sigma_Vos)             systematic and mismatch
    divider  A / (1 + A beta) VREF (|beta - beta_t| + 3 sigma_beta) / beta
    load     max |VOUT(I_L) - VOUT(0)| over 0 to 1 mA
    supply   max |VOUT(0) at a supply end - VOUT(0) at the corner's supply|

and the total is their sum. beta_t is the design ratio, VREF / 0.90 V.
"""
import json
import math
from pathlib import Path

import numpy as np

VOUT_TARGET = 0.90
SCALARS = ("vref", "beta", "beta_sigma", "gain", "vctrl0", "vos", "vos_sigma", "i_div", "i_ea")
SWEEPS = ("core_iout", "core_ic", "core_vsg")


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


def load_params(path):
    """Read and check one corner's parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} does not exist")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not valid JSON: {error}") from None
    check_params(params, str(path))
    return params


def check_params(params, where="parameters"):
    """Stop on a missing or non-numeric parameter, or an unusable sweep."""
    if not isinstance(params, dict):
        raise ParameterError(f"{where}: expected an object of parameters")
    for name in SCALARS:
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: parameter {name} is missing or not a finite number")
    if params["beta"] <= 0 or params["gain"] <= 0:
        raise ParameterError(f"{where}: beta and gain must be positive")
    lengths = set()
    for name in SWEEPS:
        values = params.get(name)
        if not isinstance(values, list) or len(values) < 3:
            raise ParameterError(f"{where}: sweep {name} is missing or has fewer than three points")
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
            raise ParameterError(f"{where}: sweep {name} holds a value that is not a finite number")
        lengths.add(len(values))
    if len(lengths) != 1:
        raise ParameterError(f"{where}: the core sweeps differ in length")
    if np.any(np.diff(params["core_iout"]) <= 0):
        raise ParameterError(f"{where}: core_iout does not rise")
    if min(params["core_ic"]) <= 0:
        raise ParameterError(f"{where}: core_ic holds a current that is not positive")
    for end in params.get("supply_ends", []):
        check_params(end, f"{where}, supply end")


def vsg_law(params):
    """Fit VSG(MC, I) = VSG0 + n Ut ln(I / I_C0) to the core sweep; returns (VSG0, n Ut, I_C0)."""
    current = np.asarray(params["core_ic"], float)
    vsg = np.asarray(params["core_vsg"], float)
    ic0 = current[0]
    slope, vsg0 = np.polyfit(np.log(current / ic0), vsg, 1)
    return vsg0, slope, ic0


def control_current(params, iout):
    """I_C(I_out), the core's control current at each output current."""
    return np.interp(iout, params["core_iout"], params["core_ic"])


def vsg(params, current):
    """VSG(MC, I) from the fitted weak-inversion law."""
    vsg0, slope, ic0 = vsg_law(params)
    return vsg0 + slope * np.log(np.asarray(current, float) / ic0)


def closed_loop(vref, vos, beta, gain, vctrl0, vsg_mc):
    """VOUT = (A (VREF + Vos) + VCTRL0 + VSG) / (1 + A beta); an infinite A gives (VREF + Vos) / beta."""
    if math.isinf(gain):
        return (vref + vos) / beta + 0.0 * np.asarray(vsg_mc, float)
    return (gain * (vref + vos) + vctrl0 + np.asarray(vsg_mc, float)) / (1.0 + gain * beta)


def vout(params, iload, vos=None, beta=None):
    """Predicted VOUT at each load current, optionally with a drawn offset and ratio."""
    vos = params["vos"] if vos is None else vos
    beta = params["beta"] if beta is None else beta
    iout = np.asarray(iload, float) + params["i_div"] + params["i_ea"]
    vsg_mc = vsg(params, control_current(params, iout))
    return closed_loop(params["vref"], vos, beta, params["gain"], params["vctrl0"], vsg_mc)


def loop_share(params):
    """A / (1 + A beta), the share of an input-referred error that reaches VOUT."""
    gain = params["gain"]
    if math.isinf(gain):
        return 1.0 / params["beta"]
    return gain / (1.0 + gain * params["beta"])


def worst_shift(values, reference):
    """The largest |value - reference|, whatever the order of the values."""
    values = np.asarray(values, float)
    return float(np.max(np.abs(values - reference))) if values.size else 0.0


def error_terms(params, iload):
    """The four worst-case terms of the untrimmed error, in volts, and their total."""
    share = loop_share(params)
    beta_design = params["vref"] / VOUT_TARGET
    offset = share * (abs(params["vos"]) + 3.0 * params["vos_sigma"])
    divider = share * params["vref"] * (abs(params["beta"] - beta_design) + 3.0 * params["beta_sigma"]) / params["beta"]
    curve = vout(params, iload)
    zero = float(vout(params, [0.0])[0])
    load = worst_shift(curve, zero)
    ends = [float(vout(end, [0.0])[0]) for end in params.get("supply_ends", [])]
    supply = worst_shift(ends, zero)
    terms = {"offset": offset, "divider": divider, "load": load, "supply": supply}
    terms["total"] = offset + divider + load + supply
    return terms


def dc_error(params, iload, vout_transistors):
    """Largest |model - transistors| over the load sweep, in volts."""
    return worst_shift(vout(params, iload) - np.asarray(vout_transistors, float), 0.0)
