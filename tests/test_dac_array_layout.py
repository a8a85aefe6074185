# ---------------------------------------------------------------------------
# test_dac_array_layout.py    plan and input checks of the array drawing
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "dac_array.py"
SCHEMATIC = ROOT / "cells" / "dac_array.spice"
PYTHON = os.environ.get("PYTHON_EXE", "python3")

spec = importlib.util.spec_from_file_location("dac_array_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def run(*arguments, environment=None):
    return subprocess.run([PYTHON, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment or os.environ.copy())


def garbled(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "dac_array.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_every_cell_is_centred_with_its_unit_count():
    places = layout.plan()
    assert len(places) == layout.COLUMNS * layout.ROWS
    groups = {}
    for place, nets in places.items():
        key = "dummy" if nets is None else "s19" if "h19" in nets else nets[1]
        groups.setdefault(key, []).append(place)

    counts = {"s%d" % k: n for k, n in enumerate(layout.UNITS)}
    counts.update(s19=2, dummy=2)
    assert {key: len(group) for key, group in groups.items()} == counts
    for key, group in groups.items():
        assert sum(c for c, _ in group) == layout.CENTRE[0] * len(group), key
        assert sum(r for _, r in group) == layout.CENTRE[1] * len(group), key


def test_half_stack_units_mirror_each_other():
    places = layout.plan()
    upper = [place for place, nets in places.items() if nets == ("vdd", "h19")]
    lower = [place for place, nets in places.items() if nets == ("h19", "s19")]
    assert len(upper) == len(lower) == 1
    (c, r), = upper
    assert lower == [(layout.COLUMNS - 1 - c, layout.ROWS - 1 - r)]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def test_drawing_labels_every_port_once(tmp_path):
    klayout = pytest.importorskip("klayout.db")
    gds = tmp_path / "dac_array.gds"
    done = run("--out", str(gds))
    assert done.returncode == 0, done.stderr
    drawn = klayout.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    assert top.name == "dac_array"
    labels = [shape.text_string for index in drawn.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(labels) == sorted(layout.PORTS)
    units = sum(1 for instance in top.each_inst() if instance.cell.basic_name() == "pmos")
    assert units == (layout.COLUMNS + 2) * (layout.ROWS + 2) + 20


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def test_missing_kit_fails(tmp_path):
    done = run("--pdk", str(tmp_path / "nokit"), "--out", str(tmp_path / "a.gds"))
    assert done.returncode != 0
    assert "no IHP SG13G2 PCell library under" in done.stderr
    assert not (tmp_path / "a.gds").exists()


def test_unset_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run("--out", str(tmp_path / "a.gds"), environment=environment)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    (".subckt dac_array", ".subckt dac_cells", "holds no .subckt dac_array line"),
    ("vbp vbc d0", "vbc vbp d0", "the layout labels"),
    ("xs3   s3   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16", "xs3   s3   vbp vdd vdd sg13_lv_pmos w=2.72u l=20u ng=8",
     "xs3 is not a source of 16 units"),
    ("xs19b s19 ", "xs19b s18 ", "xs19b, a unit of the half-LSB stack, does not drain into s19"),
])
def test_garbled_schematic_fails(tmp_path, old, new, message):
    done = run("--schematic", str(garbled(tmp_path, old, new)), "--out", str(tmp_path / "a.gds"))
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "a.gds").exists()


def test_missing_schematic_fails(tmp_path):
    done = run("--schematic", str(tmp_path / "none.spice"), "--out", str(tmp_path / "a.gds"))
    assert done.returncode != 0
    assert "none.spice is missing" in done.stderr


def test_picture_without_layout_fails(tmp_path):
    done = run("--out", str(tmp_path / "none.gds"), "--png", str(tmp_path / "a.png"))
    assert done.returncode != 0
    assert "none.gds is missing" in done.stderr
    assert not (tmp_path / "a.png").exists()
