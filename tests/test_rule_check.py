# ---------------------------------------------------------------------------
# test_rule_check.py    LU.b and wide-metal spacing on drawn cases
# ---------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")

LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Metal3": (30, 0),
          "NWell": (31, 0), "TopMetal2": (134, 0)}


@pytest.fixture
def db():
    try:
        import klayout.db
    except ImportError:
        pytest.fail("klayout cannot be imported, so no case can be drawn")
    return klayout.db


# ---------------------------------------------------------------------------
# Drawing and running
# ---------------------------------------------------------------------------
# Every case holds a well tap in its own N-well, a substrate tie beside it
# and a narrow Metal1 stub, far below the shapes under test, so that the
# layers the script needs are there.

BASE = [("NWell", -100, -100, -90, -90), ("Activ", -98, -98, -97, -97),
        ("Activ", -80, -98, -79, -97), ("pSD", -80.1, -98.1, -78.9, -96.9),
        ("Metal1", -100, -80, -99.8, -79.8)]


def draw(db, path, shapes, base=True, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


def check(db, tmp_path, shapes, *options):
    result, figures = run(draw(db, tmp_path / "case.gds", shapes), "case", *options)
    assert result.returncode == 0, result.stderr
    return figures


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def nplus(x, y, width=0.5):
    return [("Activ", x, y, x + width, y + 1)]


def lines(layer, width, space, run, other=0.2, x=0.0, y=0.0):
    """A wide line and a narrow one above it, left-aligned."""
    return [(layer, x, y, x + run, y + width), (layer, x, y + width + space, x + run, y + width + space + other)]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The tie spans x 0 to 1 um, so an N+ strip ending d um right of it has its
# farthest corner d um from the tie.

def test_n_plus_19_um_from_a_tie_passes(db, tmp_path):
    figures = check(db, tmp_path, tie(0, 0) + nplus(19.5, 0))
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)


def test_n_plus_21_um_from_a_tie_fails(db, tmp_path):
    figures = check(db, tmp_path, tie(0, 0) + nplus(21.5, 0))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


def test_every_part_of_an_area_counts(db, tmp_path):
    figures = check(db, tmp_path, tie(0, 0) + nplus(15, 0, width=7))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


@pytest.mark.parametrize("dx, dy, distance, broken", [(11.4, 15.2, 19.0, 0), (15.0, 15.0, 21.213, 1)])
def test_distance_across_a_corner_is_euclidean(db, tmp_path, dx, dy, distance, broken):
    corner = [("Activ", 1 + dx - 0.5, 1 + dy - 0.5, 1 + dx, 1 + dy)]
    figures = check(db, tmp_path, tie(0, 0) + corner)
    assert figures["lu_b_violations"] == broken
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("left, right", [(21, 23), (23, 21)])
def test_lu_b_worst_is_the_farthest_in_either_order(db, tmp_path, left, right):
    shapes = tie(0, 0) + nplus(-left, 0) + nplus(right + 0.5, 0)
    figures = check(db, tmp_path, shapes)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(23.0, abs=0.002)


def test_p_plus_inside_the_well_is_no_tie(db, tmp_path):
    well_p_plus = [("NWell", 10, -1, 14, 3), ("Activ", 11, 0, 12, 1), ("pSD", 10.9, -0.1, 12.1, 1.1)]
    figures = check(db, tmp_path, tie(0, 0) + well_p_plus + nplus(21.5, 0))
    assert figures["lu_b_violations"] == 1


def test_n_plus_inside_the_well_is_not_judged(db, tmp_path):
    figures = check(db, tmp_path, tie(0, 0) + [("NWell", 40, -1, 44, 3)] + nplus(41, 0))
    assert figures["lu_b_areas"] == 0
    assert figures["lu_b_violations"] == 0


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space, run, broken, judged", [
    ("Metal1",    0.5,  0.21, 2.0,  1, True),
    ("Metal1",    0.5,  0.23, 2.0,  0, True),
    ("Metal1",    0.5,  0.21, 1.2,  1, True),
    ("Metal1",    0.35, 0.21, 2.0,  1, True),
    ("Metal1",    0.30, 0.21, 2.0,  0, False),
    ("Metal2",    0.35, 0.21, 2.0,  0, False),
    ("Metal2",    11.0, 0.50, 11.0, 1, True),
    ("Metal2",    11.0, 0.61, 11.0, 0, True),
    ("Metal3",    0.5,  0.23, 2.0,  1, True),
    ("Metal3",    0.5,  0.25, 2.0,  0, True),
    ("TopMetal2", 6.0,  4.90, 60.0, 1, True),
    ("TopMetal2", 6.0,  5.10, 60.0, 0, True),
])
def test_space_beside_a_wide_line(db, tmp_path, layer, width, space, run, broken, judged):
    other = width if width > 10 else 0.2
    figures = check(db, tmp_path, lines(layer, width, space, run, other=other))
    assert figures["wide_space_violations"] == broken
    if judged:
        assert figures["wide_space_worst_um"] == pytest.approx(space, abs=0.0005)
    else:
        assert "wide_space_worst_um" not in figures


def test_two_wide_lines_count_once(db, tmp_path):
    figures = check(db, tmp_path, lines("Metal1", 0.5, 0.21, 2.0, other=0.5))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_worst_um"] == pytest.approx(0.21, abs=0.0005)


@pytest.mark.parametrize("layer, width, run", [("Metal1", 0.5, 0.9), ("Metal2", 11.0, 9.0),
                                               ("TopMetal2", 6.0, 40.0)])
def test_short_run_is_not_judged(db, tmp_path, layer, width, run):
    space = {"Metal1": 0.21, "Metal2": 0.5, "TopMetal2": 4.9}[layer]
    figures = check(db, tmp_path, lines(layer, width, space, run, other=width))
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("first, second", [(0.21, 0.20), (0.20, 0.21)])
def test_wide_space_worst_is_the_closest_in_either_order(db, tmp_path, first, second):
    shapes = lines("Metal1", 0.5, first, 2.0) + lines("Metal1", 0.5, second, 2.0, x=10)
    figures = check(db, tmp_path, shapes)
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_worst_um"] == pytest.approx(0.20, abs=0.0005)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=0.0005)


@pytest.mark.parametrize("metal1_x, metal3_x", [(0, 10), (10, 0)])
def test_worst_is_judged_by_margin_across_layers(db, tmp_path, metal1_x, metal3_x):
    shapes = lines("Metal1", 0.5, 0.26, 2.0, x=metal1_x) + lines("Metal3", 0.5, 0.25, 2.0, x=metal3_x)
    figures = check(db, tmp_path, shapes)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_worst_um"] == pytest.approx(0.25, abs=0.0005)
    assert figures["wide_space_margin_um"] == pytest.approx(0.01, abs=0.0005)


def test_strict_run_fails_on_a_violation(db, tmp_path):
    result, _ = run(draw(db, tmp_path / "case.gds", lines("Metal1", 0.5, 0.21, 2.0)), "case", "--strict")
    assert result.returncode == 3
    assert "M1.e" in result.stderr


# ---------------------------------------------------------------------------
# Netlist beside the layout
# ---------------------------------------------------------------------------

NETLIST = """* case
.subckt pair a b vdd vss
m1 a b vss vss sg13_lv_nmos w=1u l=0.13u $ lower
x2 a b vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
.ends
.subckt case a b vdd vss
x1 a b vdd vss pair
x2 b a vdd vss pair
x3 a a vss vss sg13_lv_nmos w=1u l=0.13u ; spare
.ends
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def test_netlist_devices_are_counted_through_subcircuits(db, tmp_path):
    figures = check(db, tmp_path, tie(0, 0) + nplus(5, 0), "--netlist", netlist(tmp_path))
    assert figures["netlist_nmos"] == 3
    assert figures["netlist_pmos"] == 2


def test_pmos_netlist_allows_no_n_plus_outside_the_well(db, tmp_path):
    text = NETLIST.replace("sg13_lv_nmos", "sg13_lv_pmos")
    figures = check(db, tmp_path, [], "--netlist", netlist(tmp_path, text))
    assert figures["netlist_nmos"] == 0
    assert figures["lu_b_areas"] == 0


def test_nmos_netlist_without_n_plus_outside_the_well_fails(db, tmp_path):
    result, figures = run(draw(db, tmp_path / "case.gds", []), "case", "--netlist", netlist(tmp_path))
    assert result.returncode != 0
    assert "NMOS" in result.stderr
    assert not figures


def test_netlist_of_another_cell_fails(db, tmp_path):
    text = NETLIST.replace(".subckt case", ".subckt other")
    result, figures = run(draw(db, tmp_path / "case.gds", []), "case", "--netlist", netlist(tmp_path, text))
    assert result.returncode != 0
    assert not figures


def test_missing_netlist_fails(db, tmp_path):
    result, figures = run(draw(db, tmp_path / "case.gds", []), "case", "--netlist", tmp_path / "none.spice")
    assert result.returncode != 0
    assert not figures


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "none.gds", "case")
    assert result.returncode != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    result, figures = run(path, "case")
    assert result.returncode != 0
    assert not figures


def test_missing_top_cell_fails(db, tmp_path):
    result, figures = run(draw(db, tmp_path / "case.gds", []), "other")
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("layer", ["pSD", "Metal1", "NWell"])
def test_missing_layer_fails(db, tmp_path, layer):
    shapes = [shape for shape in BASE + tie(0, 0) + nplus(10, 0) if shape[0] != layer]
    result, figures = run(draw(db, tmp_path / "case.gds", shapes, base=False), "case")
    assert result.returncode != 0
    assert layer in result.stderr
    assert not figures


def test_missing_required_layer_fails(db, tmp_path):
    result, figures = run(draw(db, tmp_path / "case.gds", []), "case", "--require", "Metal2")
    assert result.returncode != 0
    assert "Metal2" in result.stderr


def test_no_n_plus_at_all_fails(db, tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("NWell", 5, 0, 8, 3),
              ("Metal1", 0, 5, 0.2, 5.2)]
    result, figures = run(draw(db, tmp_path / "case.gds", shapes, base=False), "case")
    assert result.returncode != 0
    assert "N+" in result.stderr
    assert not figures
