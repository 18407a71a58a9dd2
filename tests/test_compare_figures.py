"""Figure comparison between two runs, on known logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import compare_figures  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_pd_v           =  4.730925e-06
wake_us = 6.4772608897e+00
ipd_na = 2.0553820000e+01
No. of Data Rows : 22380
"""


def write_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_reads_prints_and_measures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG + "wake_us = 7.5e+00\n")
    found = compare_figures.figures(path)
    assert found == {"vout_pd_v": 4.730925e-06, "wake_us": 7.5, "ipd_na": 20.55382}


def test_figures_skips_garbled_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("wake_us = \nipd_na = abc\nvg = 1.2.3\n= 4\n")
    assert compare_figures.figures(path) == {}


def test_allowed_takes_the_larger_bound():
    assert compare_figures.allowed("wake_us", 6.0) == pytest.approx(0.1)
    assert compare_figures.allowed("wake_us", 50.0) == pytest.approx(0.5)
    assert compare_figures.allowed("ipd_na", -20.0) == pytest.approx(0.2)
    assert compare_figures.allowed("settle_us", 0.0) == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(6.0, 6.2), (6.2, 6.0)])
def test_compare_flags_a_move_either_way(tmp_path, first, second):
    write_run(tmp_path / "before", "wake", "typ", f"wake_us = {first}\nipd_na = 20.0\n")
    write_run(tmp_path / "after", "wake", "typ", f"wake_us = {second}\nipd_na = 20.1\n")
    worst = compare_figures.compare(tmp_path / "before", tmp_path / "after", "wake")
    move, before, where, ok, count = worst["wake_us"]
    assert move == pytest.approx(second - first)
    assert (before, where, ok, count) == (first, "typ", False, 1)
    assert worst["ipd_na"][3] is True


def test_compare_keeps_the_largest_move(tmp_path):
    for run, old, new in [("typ", 10.0, 10.05), ("slow", 10.0, 9.92), ("fast", 10.0, 10.01)]:
        write_run(tmp_path / "before", "ea", run, f"floor_v = {old}\n")
        write_run(tmp_path / "after", "ea", run, f"floor_v = {new}\n")
    move, before, where, ok, count = compare_figures.compare(tmp_path / "before", tmp_path / "after", "ea")["floor_v"]
    assert (round(move, 6), where, ok, count) == (-0.08, "slow", True, 3)


def test_compare_fails_a_missing_figure(tmp_path):
    write_run(tmp_path / "before", "wake", "typ", "wake_us = 6.0\n")
    write_run(tmp_path / "after", "wake", "typ", "Error: argument out of range for divide\n")
    assert compare_figures.compare(tmp_path / "before", tmp_path / "after", "wake")["wake_us"][3] is False
