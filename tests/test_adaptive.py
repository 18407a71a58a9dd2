"""Sense-loop ratio on known transadmittances."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import adaptive  # noqa: E402

TOP = """* top
.subckt wenlo VIN VOUT VREF VSS PD
XCORE VIN VSS VOUT VCTRL IBCORE VG VG VG PDH PDL SUP wenlo_core
RPDH PDH VSS 1meg
RPDL PDL VSS 1meg
RSUP SUP VSS 1meg
RPD PD VSS 1meg
RCTRL VCTRL VSS 1meg
RREFL VREF VSS 1meg
.ends wenlo
"""


def test_loop_ratio_known_answers():
    assert adaptive.loop_ratio(-40.0, 10.0) == pytest.approx(0.25)
    assert adaptive.loop_ratio(-2.0, -1.0) == pytest.approx(-0.5)


def test_loop_ratio_refuses_a_follower_that_does_not_restore():
    with pytest.raises(ValueError, match="not restoring"):
        adaptive.loop_ratio(5.0, 1.0)


@pytest.mark.parametrize("follower, sense", [(50e-6, 1e-6), (2e-4, 8e-5), (1e-5, 6e-6)])
def test_ratio_on_known_transadmittances(tmp_path, follower, sense):
    print(f"known follower {follower * 1e6:g} uS, sense {sense * 1e6:g} uS", flush=True)
    cells = (ROOT / "tests" / "cases" / "adaptive_core.spice").read_text()
    cells = cells.replace("{gf}", repr(follower)).replace("{gs}", repr(sense))
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* no models\n")
    measured_follower, measured_sense, ratio = adaptive.measure(
        tmp_path, "header.spice", "cells.spice", TOP)
    assert measured_follower == pytest.approx(-follower * 1e6, rel=1e-6)
    assert measured_sense == pytest.approx(sense * 1e6, rel=1e-6)
    assert ratio == pytest.approx(sense / follower, rel=1e-6)
