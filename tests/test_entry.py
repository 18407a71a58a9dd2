"""The entry-path bench's split of VIN by device group."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import entry  # noqa: E402

EXPECTED = {"X0": "pass", "X1": "pass", "X2": "sense", "X3": "dynamic", "X4": "dynamic_twin", "X5": "pullup",
            "X6": "replica", "X7": "dummy", "X8": None, "X9": None, "X10": None, "Cw0": "wiring", "Cw1": None}


def test_groups_by_gate_and_drain():
    lines = [line.split() for line in (CASES / "entry_core.spice").read_text().splitlines()
             if line and line[0] in "XC"]
    found = {tokens[0]: entry.group_of(tokens) for tokens in lines}
    assert found == EXPECTED


def test_split_core_renames_only_vin():
    core, groups = entry.split_core((CASES / "entry_core.spice").read_text())
    assert groups == ["pass", "sense", "dynamic", "dynamic_twin", "pullup", "replica", "dummy", "wiring"]
    head = core.splitlines()[0].split()
    assert head[1] == "wenlo_core_entry"
    assert head[2:2 + len(groups)] == [f"VIN_{group}" for group in groups]
    assert head[2 + len(groups):] == ["VSS", "VOUT", "VCTRL", "IB", "VGD", "VG", "SENSE", "PDH", "PDL", "SUP"]
    body = core.splitlines()[1:-1]
    assert not any(token == "VIN" for line in body for token in line.split())
    assert "X1 VIN_pass VG VOUT VIN_pass sg13_lv_pmos w=1u l=0.13u" in body


def test_unknown_gate_is_refused():
    with pytest.raises(ValueError, match="no entry group"):
        entry.group_of("X9 out stray VIN VIN sg13_lv_pmos w=1u l=1u".split())


def test_split_top_gives_each_block_its_vin():
    _, core_groups = entry.split_core((CASES / "entry_core.spice").read_text())
    top, groups = entry.split_top((ROOT / "ip" / "wenlo.spice").read_text(), core_groups)
    assert groups[-3:] == ["bias", "amplifier", "pd_buffer"]
    assert "XPD VIN_pd_buffer VSS PD PDH PDL wenlo_pd" in top
    assert "XDIV VOUT FB VSS wenlo_div" in top
