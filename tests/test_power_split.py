# ---------------------------------------------------------------------------
# test_power_split.py    tests of the power split's netlist rewriting
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import power_split  # noqa: E402

TOP = """.subckt top VDD VSS VREF A
xdiv    VREF tap VSS vdiv
xone    A b VDD VSS cell_one
xtwo    b
+ c VDD VSS cell_two
.ends top
"""


def test_every_block_gets_its_own_ammeter():
    text, blocks = power_split.split_top(TOP)
    assert [(name, cell, supply) for name, cell, supply in blocks] == [
        ("xdiv", "vdiv", "vref"), ("xone", "cell_one", "vdd"), ("xtwo", "cell_two", "vdd")]
    assert "xone A b vdd_xone VSS cell_one" in text
    assert "xtwo b c vdd_xtwo VSS cell_two" in text
    assert "vsup_xone VDD vdd_xone 0" in text and "vsup_xdiv VREF vref_xdiv 0" in text
    assert "xdiv vref_xdiv tap VSS vdiv" in text


def test_top_without_supplied_blocks_fails():
    with pytest.raises(SystemExit):
        power_split.split_top(".subckt top A B\nr1 A B 1k\n.ends top\n")


def test_bench_body_drops_title_include_and_control():
    deck = "* title\n.include ../cells/clinic_ohm.spice\nv1 a 0 1\n.control\ntran 1u 1m\n.endc\n.end\n"
    body = power_split.bench_body(deck)
    assert "v1 a 0 1" in body
    assert "title" not in body and "clinic_ohm.spice" not in body and "tran" not in body and ".end" not in body


def test_run_outside_the_bench_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, power_split.__file__], capture_output=True, text=True, env=environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
