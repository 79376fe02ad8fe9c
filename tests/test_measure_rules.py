"""LU.b and wide-line space measurement on small layouts with known answers."""

import subprocess
import sys

import klayout.db as db
import pytest

from layout import measure_rules

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, shapes, name="block"):
    """shapes: [(layer, (x0, y0, x1, y1))] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def result(path, rule):
    return next(one for one in measure_rules.measure(path) if one.rule == rule)


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def p_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def tie(x0, y0, x1, y1):
    """P+ Activ with a contact and Metal1 over it."""
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    return p_plus(x0, y0, x1, y1) + [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
                                     (METAL["Metal1"], (x - 0.13, y - 0.13, x + 0.13, y + 0.13))]


# LU.b

@pytest.mark.parametrize("gap, passed", [(19.0, True), (21.0, False)])
def test_tie_at_19_and_21(tmp_path, gap, passed):
    path = write(tmp_path / "tie.gds", n_plus(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1))
    found = result(path, "LU.b")
    assert found.worst == pytest.approx(gap, abs=0.002)
    assert found.passed is passed
    assert found.where[0] == pytest.approx(0.0, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    # the far N+ corner lies 9 um across and 12 um below the tie: 15 um, not 21 (Manhattan) or 12 (square)
    path = write(tmp_path / "diagonal.gds", n_plus(0, 0, 1, 1) + tie(9, 12, 10, 13))
    found = result(path, "LU.b")
    assert found.worst == pytest.approx(15.0, abs=0.002)
    assert found.where == pytest.approx((0.0, 0.0), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_worst_of_two_areas_in_both_orders(tmp_path, order):
    # one tie between two N+ areas, whose farthest points lie 13 um and 18 um from it
    areas = [n_plus(-13, 0, -12, 1), n_plus(18, 0, 19, 1)]
    shapes = areas[order] + areas[1 - order] + tie(0, 0, 1, 1)
    found = result(write(tmp_path / "two.gds", shapes), "LU.b")
    assert found.worst == pytest.approx(18.0, abs=0.002)
    assert found.where[0] == pytest.approx(19.0, abs=0.01)


def test_tie_ignores_n_plus_in_nwell(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1) + n_plus(60, 0, 61, 1) + [(NWELL, (59, -1, 62, 2))]
    found = result(write(tmp_path / "well.gds", shapes), "LU.b")
    assert found.worst == pytest.approx(5.0, abs=0.002)


def test_tie_missing_fails(tmp_path):
    found = result(write(tmp_path / "untied.gds", n_plus(0, 0, 1, 1)), "LU.b")
    assert not found.passed


def test_tie_counts_area_not_corners(tmp_path):
    # a long N+ strip whose far end lies 30 um from the tie, although its near end touches it
    path = write(tmp_path / "strip.gds", n_plus(1, 0, 31, 1) + tie(0, 0, 1, 1))
    found = result(path, "LU.b")
    assert found.worst == pytest.approx(30.0, abs=0.002)
    assert not found.passed


@pytest.mark.parametrize("island", [(4, 0, 5, 1), (4, 0.5, 5, 0.505)])
def test_tie_needs_contact_and_metal(tmp_path, island):
    # an uncontacted P+ island, or a 5 nm sliver, 4 um from the N+ is no tie; the contacted tie lies 30 um away
    shapes = n_plus(0, 0, 1, 1) + p_plus(*island) + tie(30, 0, 31, 1)
    found = result(write(tmp_path / "island.gds", shapes), "LU.b")
    assert found.worst == pytest.approx(30.0, abs=0.002)
    assert not found.passed


def test_tie_contact_without_metal_is_no_tie(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + p_plus(4, 0, 5, 1) + [(CONT, (4.42, 0.42, 4.58, 0.58))] + tie(30, 0, 31, 1)
    found = result(write(tmp_path / "bare.gds", shapes), "LU.b")
    assert found.worst == pytest.approx(30.0, abs=0.002)


# space beside a wide line

def pair(metal, width, run, space, x=0.0, y=0.0, neighbour=0.2):
    """A wide line and a narrow neighbour above it, sharing a run of run um."""
    return [(METAL[metal], (x, y, x + run, y + width)),
            (METAL[metal], (x, y + width + space, x + run, y + width + space + neighbour))]


CASES = [
    ("M1.e", "Metal1", 0.5, 5.0, 0.22),
    ("M2.e", "Metal2", 0.5, 5.0, 0.24),
    ("M3.f", "Metal3", 12.0, 12.0, 0.6),
    ("TM2.bR", "TopMetal2", 6.0, 60.0, 5.0),
]


@pytest.mark.parametrize("rule, metal, width, run, space", CASES)
@pytest.mark.parametrize("offset, passed", [(-0.005, False), (0.005, True)])
def test_space_just_under_and_over(tmp_path, rule, metal, width, run, space, offset, passed):
    neighbour = 2.0 if metal == "TopMetal2" else 0.2
    path = write(tmp_path / "space.gds", pair(metal, width, run, space + offset, neighbour=neighbour))
    found = result(path, rule)
    assert found.worst == pytest.approx(space + offset, abs=1e-6)
    assert found.passed is passed


def jogged(width, run, step, jog, inner_first):
    """A Metal1 line whose top edge steps down by jog and back every step um, as one polygon."""
    top, points, inner = width, [(0.0, 0.0), (run, 0.0)], inner_first
    x = run
    while x > 1e-9:
        level = top - jog if inner else top
        left = max(0.0, x - step)
        points += [(x, level), (left, level)]
        x, inner = left, not inner
    return db.DPolygon([db.DPoint(*point) for point in points])


@pytest.mark.parametrize("inner_first", [False, True])
def test_space_beside_a_jogged_edge(tmp_path, inner_first):
    # 5 nm jogs every 0.4 um cut the edge into pieces shorter than M1.e's run of 1 um
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    metal = layout.layer(*METAL["Metal1"])
    cell.shapes(metal).insert(jogged(0.5, 5.0, 0.4, 0.005, inner_first))
    cell.shapes(metal).insert(db.DBox(0.0, 0.7, 5.0, 0.9))
    path = str(tmp_path / "jogged.gds")
    layout.write(path)
    found = result(path, "M1.e")
    assert found.worst == pytest.approx(0.2, abs=1e-6)
    assert not found.passed


def test_space_needs_a_wide_line(tmp_path):
    # 0.3 um is not wider than 0.3 um, so 0.2 um beside it is no M1.e fault
    found = result(write(tmp_path / "narrow.gds", pair("Metal1", 0.3, 5.0, 0.2)), "M1.e")
    assert found.worst is None and found.passed


def test_space_needs_a_long_run(tmp_path):
    found = result(write(tmp_path / "short.gds", pair("Metal1", 0.5, 0.9, 0.2)), "M1.e")
    assert found.worst is None and found.passed


def test_space_wide_rule_needs_both_width_and_run(tmp_path):
    # 12 um wide but a run of 8 um: M3.f does not apply, M3.e does and holds at 0.3 um
    path = write(tmp_path / "wide_short.gds", pair("Metal3", 12.0, 8.0, 0.3))
    assert result(path, "M3.f").worst is None
    assert result(path, "M3.e").worst == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_space_worst_of_two_in_both_orders(tmp_path, order):
    pairs = [pair("Metal2", 0.5, 5.0, 0.3, x=0.0), pair("Metal2", 0.5, 5.0, 0.25, x=20.0)]
    path = write(tmp_path / "two.gds", pairs[order] + pairs[1 - order])
    found = result(path, "M2.e")
    assert found.worst == pytest.approx(0.25, abs=1e-6)
    assert found.where[0] == pytest.approx(22.5, abs=0.01)


# inputs that must fail

def run(*paths):
    command = [sys.executable, "layout/measure_rules.py", *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=measure_rules.__file__.rsplit("/layout/", 1)[0])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(measure_rules.LayoutError):
        measure_rules.measure(str(tmp_path / "absent.gds"))
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    truncated = tmp_path / "truncated.gds"
    whole = write(tmp_path / "whole.gds", pair("Metal1", 0.5, 5.0, 0.3))
    truncated.write_bytes(open(whole, "rb").read()[:100])
    for path in (garbled, truncated):
        with pytest.raises(measure_rules.LayoutError):
            measure_rules.measure(str(path))
        assert run(path).returncode != 0


def test_failing_rule_fails_the_command(tmp_path):
    path = write(tmp_path / "close.gds", pair("Metal1", 0.5, 5.0, 0.2))
    done = run(path)
    assert done.returncode == 1
    assert "FAIL  M1.e" in done.stdout


def test_clean_layout_passes_the_command(tmp_path):
    path = write(tmp_path / "clean.gds", pair("Metal1", 0.5, 5.0, 0.3) + n_plus(0, 10, 1, 11) + tie(0, 12, 1, 13))
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_space_between_two_wide_lines(tmp_path):
    path = write(tmp_path / "both.gds", pair("Metal3", 1.4, 5.0, 0.3, neighbour=1.4))
    assert result(path, "M3.e").worst == pytest.approx(0.3, abs=1e-6)
