"""The characterisation table and the run's block sources."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import curves  # noqa: E402

REGULATION = {"dropout_mv": 61.86, "line_regulation_mv_v": 0.12775, "line_regulation_0_mv_v": -0.0054693,
              "load_regulation_mv_ma": 0.29766}


def step_points():
    points = {}
    for number, corner in enumerate(curves.CORNERS):
        for edge in curves.EDGES:
            points[(corner, edge, curves.CLOAD)] = {"undershoot_mv": 100.0 + number, "settle_us": 4.0 + number}
        for cload in curves.CLOADS:
            points[(corner, curves.EDGE, cload)] = {"undershoot_mv": 150.0 + number, "settle_us": 5.0 + number}
    return points


def rows(lines):
    """Each list-table row as its cells."""
    found = []
    for line in lines:
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found


def test_value_of_reads_suffixes():
    assert curves.value_of("0.3u") == pytest.approx(3e-7)
    assert curves.value_of("30p") == pytest.approx(3e-11)
    assert curves.value_of("2") == 2.0


def test_only_the_specification_point_is_its_row():
    lines = curves.table(step_points(), {corner: REGULATION for corner in curves.CORNERS}, "every block extracted")
    assert lines[0] == curves.START and lines[-1] == curves.END
    assert "run C (``make curves``)" in lines[2] and lines[2].endswith("every block extracted.")
    step = [row for row in rows(lines) if row[0].endswith(" us")]
    assert [row[:2] for row in step] == [["0.1 us", "100 pF"], ["0.3 us", "100 pF"], ["1 us", "100 pF"],
                                        ["3 us", "100 pF"], ["1 us", "10 pF"], ["1 us", "30 pF"]]
    assert [row[4] for row in step] == ["characterisation only"] * 2 + ["the specification's step row"] + \
        ["characterisation only"] * 3
    assert step[2][2:4] == ["100 / 101 / 102 mV", "4.00 / 5.00 / 6.00 us"]


def test_regulation_rows_keep_their_sign_and_unit():
    lines = curves.table(step_points(), {corner: REGULATION for corner in curves.CORNERS}, "every block extracted")
    found = {(row[0], row[1]): row[2:] for row in rows(lines) if row[0] != "Figure" and not row[0].endswith(" us")}
    assert found[("Dropout", "1 mA")] == ["61.9 mV"] * 3
    assert found[("Line regulation", "1.08 V to 1.32 V, no load")] == ["-0.005 mV/V"] * 3
    assert found[("Load regulation", "0 to 1 mA, the corner's supply")] == ["0.298 mV/mA"] * 3


def test_sources_name_a_schematic_block():
    assert curves.sources([CASES / "curves_run"]) == \
        "wenlo_pd, wenlo_bias, wenlo_ea, wenlo_div extracted and wenlo_core as its schematic"


def test_sources_refuse_a_missing_folder():
    with pytest.raises(SystemExit, match="is missing"):
        curves.sources([CASES / "no_such_run"])
