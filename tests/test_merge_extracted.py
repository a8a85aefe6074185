# ---------------------------------------------------------------------------
# test_merge_extracted.py    merging the fingers of an extracted cell
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_extracted  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_extracted.py")

NETLIST = """* unit, extracted by Magic
.subckt unit g d vdd
X0 s g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.34u l=20u pre_layout=0
X1 vdd g s vdd sg13_lv_pmos ad=0.3p pd=3u as=0.4p ps=4u w=0.34u l=20u pre_layout=0
X2 s g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.34u l=10u pre_layout=0
X3 d vdd s vdd sg13_lv_pmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.15u ng=2 pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=3n ps=0.02 w=0.34u l=20u pre_layout=0
Cw1 s untied_substrate 1.5e-16
Cw2 untied_substrate s 2.5e-16
Cw3 d g 1f
Rsubstrate untied_substrate 0 1m
.ends unit
"""


def merged(tmp_path, text=NETLIST, cell="unit"):
    source = tmp_path / "unit.spice"
    source.write_text(text)
    out = tmp_path / "unit_merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), cell, "--out", str(out)],
                            capture_output=True, text=True)
    return result, (out.read_text().splitlines() if out.exists() else [])


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("XM"):
            words = line.split()
            found[tuple(words[1:5]) + (dict(word.split("=") for word in words[6:])["l"],)] = \
                dict(word.split("=") for word in words[6:])
    return found


def test_parallel_fingers_merge(tmp_path):
    result, lines = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "4 devices merged into 3" in result.stdout
    found = devices(lines)
    unit = found[("s", "g", "vdd", "vdd", "20u")]
    # X1 has source and drain swapped, so its areas are swapped too
    assert float(unit["w"]) == pytest.approx(0.68e-6)
    assert unit["ng"] == "2"
    assert float(unit["ad"]) == pytest.approx(0.1e-12 + 0.4e-12)
    assert float(unit["as"]) == pytest.approx(0.2e-12 + 0.3e-12)
    assert float(unit["pd"]) == pytest.approx(1e-6 + 4e-6)
    assert float(unit["ps"]) == pytest.approx(2e-6 + 3e-6)
    assert unit["pre_layout"] == "0"


def test_other_length_and_fingers_stay_apart(tmp_path):
    _, lines = merged(tmp_path)
    found = devices(lines)
    assert float(found[("s", "g", "vdd", "vdd", "10u")]["w"]) == pytest.approx(0.34e-6)
    assert found[("d", "vdd", "s", "vdd", "0.15u")]["ng"] == "2"


def test_shorted_dummy_is_left_out(tmp_path):
    _, lines = merged(tmp_path)
    assert not any(line.split()[1:5] == ["vdd"] * 4 for line in lines if line.startswith("XM"))


def test_capacitors_sum_over_each_pair_in_both_orders(tmp_path):
    _, lines = merged(tmp_path)
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines if line.startswith("CM")}
    assert caps[("s", "untied_substrate")] == pytest.approx(4e-16)
    assert caps[("d", "g")] == pytest.approx(1e-15)
    assert "Rsubstrate untied_substrate 0 1m" in lines
    assert lines[-1] == ".ends unit"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("X2 s g vdd vdd", "X2 s g vdd"), "four terminals"),
    (NETLIST.replace("w=0.2u", "w=wide"), "not a number"),
    (NETLIST.replace("Cw3 d g 1f", "Cw3 d g"), "capacitor line"),
    (NETLIST.replace(".ends unit\n", ""), "no .ends"),
    (NETLIST.replace("pre_layout=0\nX3", "pre_layout=0\n+ ng=1\nX3"), "continuation"),
    (NETLIST.replace(".subckt unit", ".subckt other"), "0 subcircuits unit"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    result, _ = merged(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), "unit", "--out",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_numbers():
    assert merge_extracted.number("0.34u") == pytest.approx(0.34e-6)
    assert merge_extracted.number("59f") == pytest.approx(59e-15)
    assert merge_extracted.number("1meg") == pytest.approx(1e6)
    assert merge_extracted.number("2.5e-16") == pytest.approx(2.5e-16)
