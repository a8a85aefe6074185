# ---------------------------------------------------------------------------
# test_limited_check.py    deck assembly and rows of the limited-build runs
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import limited_check  # noqa: E402

LIMITS = """
kind = "models"
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.20
temp    = 27
params  = {vref = 0.6, iref = 1e-7}
[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.14
temp    = 0
res     = "wcs"
cap     = "wcs"
params  = {vref = 0.6, iref = 1e-7}
[[spec]]
name   = "step"
figure = "channel.step_error_codes"
min    = -4
max    = 4
[[spec]]
name    = "power"
figure  = "channel.power_uw"
max     = 12
corners = ["typ"]
[[spec]]
name   = "residual_1m"
figure = "search.residual_lsb"
min    = -1.5
max    = 1.5
at     = {rsensor = 1e6, range_sel = 1}
"""

CONFIG = """
include = "signoff/limits.toml"
[spice]
options = "method=gear reltol=1e-4"
[library]
cells = ["leaf"]
schematic = "cells/{cell}.spice"
[[bench]]
name = "channel"
deck = "benches/channel.sp"
"""

DECK = """* channel title
.include ../cells/top.spice
.include ../cells/leaf.spice
.param rsensor = 1e6
.control
tran 1u 10u
.endc
.end
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("signoff", "cells", "benches"):
        (tmp_path / folder).mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "clinic_ohm.toml").write_text(CONFIG)
    (tmp_path / "cells" / "leaf.spice").write_text(".subckt leaf a\n.ends leaf\n")
    (tmp_path / "cells" / "top.spice").write_text(
        ".subckt top a\nxleaf a leaf\n.model seq d_cosim sim_args=[\"$ROOT/build/seq.vvp\"]\n.ends top\n")
    (tmp_path / "benches" / "channel.sp").write_text(DECK)
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


# ---------------------------------------------------------------------------
# Figures and stops
# ---------------------------------------------------------------------------

def test_figures_known_lines():
    found = limited_check.figures("step_codes = 264\nnoise\npower_uw = 4.7413e0\nCode_A = -12.5\nx = 1 2\n")
    assert found == {"step_codes": 264.0, "power_uw": 4.7413, "code_a": -12.5}


def test_stopped_names_the_stop():
    log = "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 0.002025\n"
    assert limited_check.stopped(log)
    assert not limited_check.stopped("No. of Data Rows : 80494\nNote: Simulation executed\n")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_rows_met_and_missed(project):
    config = limited_check.load_config(str(project))
    rows = limited_check.judge(config, "channel", "typ", {}, {"step_error_codes": -0.8, "power_uw": 12.5},
                               ["step", "power"])
    assert [(name, met) for name, _, met, _ in rows] == [("step", True), ("power", False)]
    rows = limited_check.judge(config, "channel", "typ", {}, {"step_error_codes": -4.2, "power_uw": 11.0},
                               ["step", "power"])
    assert [(name, met) for name, _, met, _ in rows] == [("step", False), ("power", True)]


def test_row_without_figure_is_missed(project):
    config = limited_check.load_config(str(project))
    rows = limited_check.judge(config, "channel", "typ", {}, {"power_uw": 4.0}, ["step"])
    assert rows == [("step", None, False, "no figure")]


def test_row_of_other_corner_or_point_is_refused(project):
    config = limited_check.load_config(str(project))
    with pytest.raises(limited_check.CheckError):
        limited_check.judge(config, "channel", "slow_cold", {}, {"power_uw": 4.0}, ["power"])
    with pytest.raises(limited_check.CheckError):
        limited_check.judge(config, "search", "typ", {"rsensor": 1e7, "range_sel": 0}, {"residual_lsb": 0.1},
                            ["residual_1m"])
    with pytest.raises(limited_check.CheckError):
        limited_check.judge(config, "channel", "typ", {}, {}, ["no_such_row"])
    rows = limited_check.judge(config, "search", "typ", {"rsensor": 1e6, "range_sel": 1}, {"residual_lsb": 1.6},
                               ["residual_1m"])
    assert rows[0][2] is False


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_assembly(project):
    config = limited_check.load_config(str(project))
    corner = config["corners"]["slow_cold"]
    deck = limited_check.assemble(str(project), config, config["benches"]["channel"], corner,
                                  {"rsensor": 1e5}, "reltol=2.5e-4").splitlines()
    assert deck[0] == "* channel title"
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in deck)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in deck)
    assert ".temp 0" in deck and ".param vdd=1.14" in deck
    leaf = f".include {project}/cells/leaf.spice"
    assert deck.count(leaf) == 1 and deck.index(leaf) < deck.index("xleaf a leaf")
    assert f'.model seq d_cosim sim_args=["{project}/build/seq.vvp"]' in deck
    # the run point and the overriding options follow the deck's own lines
    last = len(deck) - 1 - deck[::-1].index(".param rsensor=100000.0")
    assert last > deck.index(".param rsensor = 1e6")
    assert deck.index(".option reltol=2.5e-4") > deck.index(".option seed=1 method=gear reltol=1e-4")
    assert deck[-1] == ".end" and deck.count(".end") == 1


def test_run_folder_names_the_root_without_letters(project):
    config = limited_check.load_config(str(project))
    folder = os.path.join(str(project), "build", "limited", "Tag", "channel_typ")
    deck = limited_check.assemble(str(project), config, config["benches"]["channel"], config["corners"]["typ"],
                                  {}, None, folder).splitlines()
    assert '.model seq d_cosim sim_args=["../../../../build/seq.vvp"]' in deck
    assert not any(str(project) in line and "d_cosim" in line for line in deck)


DRAWN = """
[[cell]]
name   = "leaf"
layout = "build/gds/{cell}.gds"
"""


def test_drawn_cell_takes_its_extraction(project):
    (project / "signoff" / "clinic_ohm.toml").write_text(CONFIG + DRAWN)
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / "leaf.spice").write_text(
        "* leaf, extracted\n.subckt leaf a\nX0 a a a a sg13_lv_pmos w=1u l=1u\nCw1 a untied_substrate 1f\n"
        "Rsubstrate untied_substrate 0 1m\n.ends\n")
    config = limited_check.load_config(str(project))
    deck = limited_check.assemble(str(project), config, config["benches"]["channel"],
                                  config["corners"]["typ"], {}, None).splitlines()
    assert f".include {project}/cells/leaf.spice" not in deck
    assert "Cw1 a untied_substrate 1f" in deck and "X0 a a a a sg13_lv_pmos w=1u l=1u" in deck
    assert "Rsubstrate untied_substrate 0 1m" in deck


def test_drawn_cell_takes_the_configured_netlist(project):
    (project / "signoff" / "clinic_ohm.toml").write_text(
        CONFIG + DRAWN + 'extracted = "build/extracted/leaf_merged.spice"\n')
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / "leaf.spice").write_text(".subckt leaf a\nCw1 a 0 1f\n.ends\n")
    (project / "build" / "extracted" / "leaf_merged.spice").write_text(".subckt leaf a\nCM0 a 0 2f\n.ends\n")
    config = limited_check.load_config(str(project))
    deck = limited_check.assemble(str(project), config, config["benches"]["channel"],
                                  config["corners"]["typ"], {}, None).splitlines()
    assert "CM0 a 0 2f" in deck and "Cw1 a 0 1f" not in deck


@pytest.mark.parametrize("text", [None, "* empty extraction\n.end\n"])
def test_drawn_cell_without_extraction_fails(project, text):
    (project / "signoff" / "clinic_ohm.toml").write_text(CONFIG + DRAWN)
    if text is not None:
        (project / "build" / "extracted").mkdir(parents=True)
        (project / "build" / "extracted" / "leaf.spice").write_text(text)
    config = limited_check.load_config(str(project))
    with pytest.raises(limited_check.CheckError, match="extract|no subcircuit"):
        limited_check.assemble(str(project), config, config["benches"]["channel"], config["corners"]["typ"], {}, None)


def test_missing_deck_and_model_fail(project):
    config = limited_check.load_config(str(project))
    bench = {"name": "channel", "deck": "benches/none.sp"}
    with pytest.raises(limited_check.CheckError):
        limited_check.assemble(str(project), config, bench, config["corners"]["typ"], {}, None)
    with pytest.raises(limited_check.CheckError):
        limited_check.spiceinit(str(project), str(project / "pdk"), "build/psp103_limited/psp103.osdi")


def test_garbled_point_fails():
    with pytest.raises(limited_check.CheckError):
        limited_check.parse_point(["rsensor"])
    with pytest.raises(limited_check.CheckError):
        limited_check.parse_point(["rsensor=1M"])
    assert limited_check.parse_point(["rsensor=1e5", "range_sel=2"]) == {"rsensor": 1e5, "range_sel": 2.0}


def test_open_rows_leave_out_tool_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "clinic_ohm:spec:residual_10m     -4.6 LSB at slow_cold\n"
        "clinic_ohm:spec:step_typ         tool: the kit's build stops\n"
        "model                            not built yet\n")
    assert limited_check.open_rows(str(tmp_path)) == {"residual_10m": "-4.6 LSB at slow_cold"}
    (tmp_path / "signoff" / "pending").unlink()
    with pytest.raises(limited_check.CheckError):
        limited_check.open_rows(str(tmp_path))
