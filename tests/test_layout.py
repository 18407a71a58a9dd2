"""Supply path, antenna gate and metal areas, plates and antenna report readings."""
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import antenna  # noqa: E402
import wenlo  # noqa: E402
import wenlo_core  # noqa: E402

# one pass finger's current, in mA
FINGER = 1.0 / 56


def pass_row(mirror=False):
    """Four pass fingers on contacts 1 um apart, VIN on contacts 0, 2 and 4, and a VIN plate over one end.

    By hand, at the high-resistance corner: each contact column is 0.135 * 1.5 / 0.16 + 20 + 22 / 2
    = 32.266 ohm, the plate with its rise and vias 0.103 * 9 + 20 / 10 = 2.927 ohm for all four fingers,
    and the track 0.103 ohm a um from the plate's edge at 0.5 um. The farthest drop is at contact 2:
    4 * 2.927 + 1.5 * 0.103 * 3 + 2 * 32.266 = 76.703 finger-currents, or 1.3697 ohm at 1 mA.
    """
    nets = ["VIN", "VOUT", "VIN", "VOUT", "VIN"]
    places = [0.0, 1.0, 2.0, 3.0, 4.0]
    plate = (-0.5, 0.5)
    if mirror:
        places = [4.0 - x for x in places]
        plate = (3.5, 4.5)
    row = SimpleNamespace(sd=nets, sd_x=places, gates=["VG"] * 4, terminals=[(0, 1), (1, 2), (2, 3), (3, 4)],
                          width=1.0, y=0.0)
    feed = SimpleNamespace(net="VIN", level=2.0, width=1.0, x0=plate[0], x1=plate[1], vias=10)
    return SimpleNamespace(groups=[SimpleNamespace(rows=[row])], plates=[feed])


def test_path_matches_the_hand_figure():
    ohm, share, where = wenlo_core.path(pass_row(), rise=10.0)["VIN"]
    assert ohm == pytest.approx(76.70275 * FINGER, rel=1e-4)

    # the heaviest column takes two fingers, 0.0357 mA, about a tenth of a narrow Metal1 strap's 0.36 mA
    assert where == "Metal1 strap"
    assert share == pytest.approx(2 * FINGER / 0.36, rel=1e-6)


def test_path_reads_the_same_from_either_end():
    left = wenlo_core.path(pass_row(), rise=10.0)["VIN"]
    right = wenlo_core.path(pass_row(mirror=True), rise=10.0)["VIN"]
    assert right == pytest.approx(left)


def test_path_grows_with_the_rise():
    low = wenlo_core.path(pass_row(), rise=10.0)["VIN"][0]
    high = wenlo_core.path(pass_row(), rise=20.0)["VIN"][0]
    assert high - low == pytest.approx(4 * FINGER * 0.103 * 10.0, rel=1e-6)


def test_gate_area_follows_ports_and_resistors():
    cells = wenlo.netlists(CASES / "antenna")

    # two gates in the buffer and one behind the resistor, never through the capacitor
    assert wenlo.gate_area(cells, "wenlo", "PD") == pytest.approx(6.0)
    assert wenlo.gate_area(cells, "wenlo", "VREF") == pytest.approx(24.0)
    assert wenlo.gate_area(cells, "wenlo", "VSS") == pytest.approx(0.0)


def test_gate_area_of_a_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        wenlo.gate_area(wenlo.netlists(CASES / "antenna"), "wenlo_missing", "PD")


def test_gate_area_of_a_garbled_size_fails():
    with pytest.raises(ValueError, match="unreadable size"):
        wenlo.gate_area(wenlo.netlists(CASES / "antenna_garbled"), "wenlo", "PD")


def test_report_counts_each_rule():
    assert antenna.violations(CASES / "antenna" / "two_items.lyrdb") == {"Ant.b_Metal2": 1, "Ant.b_Metal3": 1}
    assert not antenna.violations(CASES / "antenna" / "clean.lyrdb")


def test_truncated_report_fails():
    with pytest.raises(Exception):
        antenna.violations(CASES / "antenna" / "truncated.lyrdb")


def test_missing_report_fails():
    with pytest.raises(FileNotFoundError):
        antenna.violations(CASES / "antenna" / "absent.lyrdb")


def pinned_cell(path):
    """A Metal3 pin bar on a Metal2 track, a Metal1 strap, a poly bar to a second strap, and stray metal.

    By hand: Metal3 1 x 10 = 10 um2, Metal2 4 x 1 = 4 um2 (the stray 2 um2 piece is not joined),
    Metal1 2 x 0.5 + 1 x 0.5 = 1.5 um2 through the poly bar, and one MIM plate of 10 x 10 um.
    """
    library = gdstk.Library("pinned", unit=1e-6, precision=1e-9)
    cell = library.new_cell("pinned")
    shapes = [
        ((30, 0), (0, 0), (1, 10)), ((29, 0), (0.2, 0.2), (0.39, 0.39)), ((10, 0), (0, 0), (4, 1)),
        ((10, 0), (10, 0), (12, 1)), ((19, 0), (1.5, 0.1), (1.69, 0.29)), ((8, 0), (0, 0), (2, 0.5)),
        ((6, 0), (1.7, 0.1), (1.86, 0.26)), ((5, 0), (1.6, 0.0), (5.2, 0.4)), ((6, 0), (4.9, 0.1), (5.06, 0.26)),
        ((8, 0), (4.5, 0), (5.5, 0.5)), ((36, 0), (20, 20), (30, 30)),
    ]
    for (layer, datatype), lower, upper in shapes:
        cell.add(gdstk.rectangle(lower, upper, layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def test_partial_metal_matches_the_hand_figure(tmp_path):
    areas = wenlo.partial_metal(pinned_cell(tmp_path / "pinned.gds"), "pinned", {"PD": (0.5, 9.5)})
    assert areas["PD"] == pytest.approx({"Metal1": 1.5, "Metal2": 4.0, "Metal3": 10.0})


def test_partial_metal_off_any_metal_fails(tmp_path):
    with pytest.raises(ValueError, match="no Metal3 net"):
        wenlo.partial_metal(pinned_cell(tmp_path / "pinned.gds"), "pinned", {"PD": (8.0, 9.5)})


def test_plates_are_widened_by_their_enclosure(tmp_path):
    assert wenlo.plates(pinned_cell(tmp_path / "pinned.gds"), "pinned") == [pytest.approx((19.4, 19.4, 30.6, 30.6))]
