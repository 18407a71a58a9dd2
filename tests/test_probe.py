"""Tian probe netlist edits, readings and a known loop."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import probe  # noqa: E402

TOP = """* top
.subckt wenlo VIN VOUT VREF VSS
XEA VIN VSS VOUT VREF FB VCTRL IBEA wenlo_ea
XCORE VIN VSS VOUT VCTRL IBCORE VG VG VG wenlo_core
.ends wenlo
"""


def test_split_top_breaks_the_control_gate():
    lines = probe.split_top(TOP).splitlines()
    assert lines[0] == ".subckt wenlo_probe VIN VOUT VREF VSS VG VGP VCTRL VCTRLP"
    assert "XEA VIN VSS VOUT VREF FB VCTRL IBEA wenlo_ea" in lines
    assert "XCORE VIN VSS VOUT VCTRLP IBCORE VG VGP VG wenlo_core" in lines


def test_split_top_brings_out_the_sense_port():
    lines = probe.split_top(TOP, sense=True).splitlines()
    assert lines[0] == ".subckt wenlo_probe VIN VOUT VREF VSS VG VGP VGS VCTRL VCTRLP"
    assert "XCORE VIN VSS VOUT VCTRLP IBCORE VG VGP VGS wenlo_core" in lines


def test_split_top_fails_without_a_core():
    with pytest.raises(ValueError, match="no wenlo_core instance"):
        probe.split_top(TOP.replace("wenlo_core", "wenlo_spare"))


def test_split_top_fails_on_a_changed_port_order():
    with pytest.raises(ValueError, match="fourth port"):
        probe.split_top(TOP.replace("VOUT VCTRL IBCORE", "VCTRL VOUT IBCORE"))


def test_split_top_fails_on_a_joined_gate_missing():
    with pytest.raises(ValueError, match="last three"):
        probe.split_top(TOP.replace("IBCORE VG VG VG", "IBCORE VGD VG VG"))


def test_read_values_takes_print_and_meas_lines():
    output = "ugf_inner           =  1.234500e+05\ndc_inner_db = -2.5e+01\nv(vout) = 0.9\nnoise\n"
    values = probe.read_values(output)
    assert values == {"ugf_inner": 1.2345e5, "dc_inner_db": -25.0}


def test_read_values_skips_garbled_lines():
    values = probe.read_values("pm = 1.2.3\nphase = abc\nugf =\n")
    assert values == {}


def test_phase_margin_known_answers():
    assert probe.phase_margin(0.0, -120.0) == pytest.approx(60.0)
    assert probe.phase_margin(-5.7, -150.5) == pytest.approx(29.5)
    assert probe.phase_margin(0.0, -200.0) == pytest.approx(-20.0)


def test_phase_margin_refuses_a_positive_loop():
    with pytest.raises(ValueError, match="not negative"):
        probe.phase_margin(-180.0, -250.0)
    with pytest.raises(ValueError, match="not negative"):
        probe.phase_margin(179.0, 100.0)


def test_phase_margin_refuses_a_wrapped_phase():
    with pytest.raises(ValueError, match="outside one turn"):
        probe.phase_margin(0.0, 150.0)


def exact_loop(gain, pole1, pole2):
    frequency = np.logspace(1, 9, 400001)
    s = 2j * np.pi * frequency
    loop_gain = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    index = np.argmin(np.abs(np.abs(loop_gain) - 1))
    return 20 * np.log10(np.abs(loop_gain[0])), frequency[index], 180 + np.angle(loop_gain[index], deg=True)


@pytest.mark.parametrize("gain, pole1, pole2", [(100, 1e3, 1e6), (1000, 1e2, 2e5), (30, 5e3, 5e4)])
def test_tian_probe_on_a_known_loop(tmp_path, gain, pole1, pole2):
    print(f"known loop A0 = {gain}, poles {pole1:g} Hz and {pole2:g} Hz")
    deck = (ROOT / "tests" / "cases" / "known_loop.sp").read_text()
    runs = loop.RUN.format(name="inner", upper="INNER", node="vgp")
    deck = deck.replace("{gain}", str(gain)).replace("{pole1}", str(pole1)).replace("{pole2}", str(pole2))
    (tmp_path / "known.sp").write_text(deck.replace("{runs}", runs))
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M), result.stdout[-2000:]
    values = probe.read_values(result.stdout)
    start, crossing, margin = exact_loop(gain, pole1, pole2)
    assert values["dc_inner_db"] == pytest.approx(start, abs=0.01)
    assert values["ugf_inner"] == pytest.approx(crossing, rel=0.01)
    measured = probe.phase_margin(values["phase0_inner"], values["phase_inner"])
    assert measured == pytest.approx(margin, abs=0.5)


def test_run_deck_stops_on_an_ngspice_error(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nXR1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SystemExit, match="ngspice failed"):
        probe.run_deck(tmp_path, "broken", deck)
    assert (tmp_path / "broken.log").exists()


def test_run_deck_reads_a_good_deck(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert probe.run_deck(tmp_path, "good", deck)["half"] == pytest.approx(0.25)
