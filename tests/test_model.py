"""Known-answer cases of the DC error-budget model"""
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import wenlo_model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.json"
LOADS = np.linspace(0.0, 1e-3, 101)


@pytest.fixture
def params():
    return wenlo_model.load_params(CASE)


def test_infinite_gain_gives_vref_over_beta(params):
    params["gain"] = math.inf
    params["vos"] = 0.0
    expected = params["vref"] / params["beta"]
    assert np.all(wenlo_model.vout(params, LOADS) == expected)
    assert wenlo_model.closed_loop(0.6, 0.0, 0.5, math.inf, 0.3, 0.4) == 0.6 / 0.5


def test_finite_gain_and_offset_give_the_closed_form(params):
    # solve the two primitive equations as a linear system, independently of closed_loop
    gain, beta, vref, vos, vctrl0 = params["gain"], params["beta"], params["vref"], params["vos"], params["vctrl0"]
    for iload in (0.0, 0.4e-3, 1e-3):
        current = np.interp(iload + params["i_div"] + params["i_ea"], params["core_iout"], params["core_ic"])
        vsg = 0.4 + 0.03 * math.log(current / 1e-6)
        # VCTRL + A beta VOUT = VCTRL0 + A (VREF + Vos);  VOUT - VCTRL = VSG
        matrix = np.array([[1.0, gain * beta], [-1.0, 1.0]])
        vctrl, vout = np.linalg.solve(matrix, [vctrl0 + gain * (vref + vos), vsg])
        assert abs(wenlo_model.vout(params, [iload])[0] - vout) < 1e-9


def test_vsg_law_recovers_its_slope(params):
    vsg0, slope, ic0 = wenlo_model.vsg_law(params)
    assert abs(vsg0 - 0.4) < 1e-9 and abs(slope - 0.03) < 1e-9 and ic0 == 1e-6


def test_four_terms_add_up_to_the_total(params):
    terms = wenlo_model.error_terms(params, LOADS)
    assert set(terms) == {"offset", "divider", "load", "supply", "total"}
    assert terms["total"] == pytest.approx(terms["offset"] + terms["divider"] + terms["load"] + terms["supply"],
                                           rel=0, abs=1e-15)
    assert all(terms[name] >= 0 for name in terms)


def test_offset_term_is_the_closed_form(params):
    share = params["gain"] / (1 + params["gain"] * params["beta"])
    terms = wenlo_model.error_terms(params, LOADS)
    assert abs(terms["offset"] - share * (0.0015 + 3 * 0.001)) < 1e-12


def test_terms_are_worst_in_both_orders(params):
    forward = wenlo_model.error_terms(params, LOADS)
    turned = copy.deepcopy(params)
    turned["supply_ends"].reverse()
    backward = wenlo_model.error_terms(turned, LOADS[::-1])
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], rel=0, abs=1e-15)
    # the worst shift is taken whichever side of the reference each value falls
    assert wenlo_model.worst_shift([0.9, 0.903, 0.896], 0.9) == pytest.approx(0.004)
    assert wenlo_model.worst_shift([0.896, 0.903, 0.9], 0.9) == pytest.approx(0.004)


def test_negative_offset_counts_as_its_size(params):
    negative = copy.deepcopy(params)
    negative["vos"] = -params["vos"]
    assert wenlo_model.error_terms(negative, LOADS)["offset"] == wenlo_model.error_terms(params, LOADS)["offset"]


def test_dc_error_against_itself_is_zero(params):
    assert wenlo_model.dc_error(params, LOADS, wenlo_model.vout(params, LOADS)) == 0.0
    shifted = wenlo_model.vout(params, LOADS) + 0.002
    assert wenlo_model.dc_error(params, LOADS, shifted) == pytest.approx(0.002, abs=1e-12)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(wenlo_model.ParameterError, match="does not exist"):
        wenlo_model.load_params(tmp_path / "none.json")


def test_garbled_file_fails_clearly(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"vref": 0.6, "beta": ')
    with pytest.raises(wenlo_model.ParameterError, match="not valid JSON"):
        wenlo_model.load_params(path)


@pytest.mark.parametrize("name, value, message", [
    ("gain", None, "parameter gain is missing"),
    ("beta", "0.66", "parameter beta is missing or not a finite number"),
    ("vos", float("nan"), "parameter vos is missing or not a finite number"),
    ("core_ic", [1e-6, 2e-6], "fewer than three points"),
    ("core_iout", [0.0, 1e-3, 5e-4, 1.5e-3], "does not rise"),
])
def test_incomplete_parameters_fail_clearly(tmp_path, name, value, message):
    data = json.loads(CASE.read_text())
    if value is None:
        del data[name]
    else:
        data[name] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(wenlo_model.ParameterError, match=message):
        wenlo_model.load_params(path)
