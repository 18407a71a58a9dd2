"""Crossings table readings"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import crossings  # noqa: E402


def test_verdicts_read_figures_and_status():
    output = ("load ss_hi: vout_error_mv=0.3\n"
              "row function, met on the schematic: 0.4193024 mV (at most 30) at ss_hi\n"
              "row mc_boost, met: 1.479484 1 (at least 1, at most 2) at ss_hi\n")
    assert crossings.verdicts(output) == [("function", "0.4193 mV", "met"), ("mc_boost", "1.479 1", "met")]


def test_verdicts_keep_a_miss_in_either_order():
    met = "row startup, met on the schematic: 4.5 us (at most 20) at a\n"
    missed = "row startup, missed on the schematic: 25 us (at most 20) at b\n"
    assert crossings.verdicts(met + missed) == [("startup", "25 us", "missed")]
    assert crossings.verdicts(missed + met) == [("startup", "25 us", "missed")]


def test_verdicts_refuse_a_garbled_row():
    with pytest.raises(ValueError, match="unreadable"):
        crossings.verdicts("row function, met on the schematic: mV at typ\n")


def test_verdicts_of_no_rows_are_empty():
    assert crossings.verdicts("SIGNOFF ERROR: no such bench\n") == []
