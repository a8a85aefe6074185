# ---------------------------------------------------------------------------
# test_over_post.py    known-answer tests of the over-range measurements
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import over_post  # noqa: E402
import waves  # noqa: E402

VDD, VREF, PERIOD = 1.2, 0.6, 10e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "over_post.py")


# ---------------------------------------------------------------------------
# Synthetic over-range record
# ---------------------------------------------------------------------------
# The search result appears at 520 us and VALID is high for one period from
# 3090 us, with OVER and CODE set on the same edge. Every later strobe comes
# one conversion later and clears OVER.

def record(over=1, dac_code=255, code=8191, strobes=1, stop=3150e-6, points=4, v1_swing=0.3, flips=()):
    columns = {name: [] for name in ["time"] + over_post.VECTORS}
    first = 3090e-6
    starts = [first + index * 257 * PERIOD for index in range(strobes)]
    step = PERIOD / points
    for index in range(int(round(stop / step)) + 1):
        moment = index * step
        phase = (moment - 5e-6) / PERIOD
        clk = VDD if moment >= 5e-6 and phase - math.floor(phase) < 0.5 else 0.0
        valid = any(start <= moment < start + PERIOD for start in starts)
        done = moment >= first
        flagged = over and first <= moment < (starts[1] if strobes > 1 else math.inf)
        # V2 changes sign at every falling edge, and comp takes the decision
        # of the last rising edge, inverted at the edges listed in flips.
        edge = math.floor(phase)
        v2 = VREF + (20e-3 if math.floor(phase + 0.5) % 2 else -20e-3)
        comp = (edge % 2 == 0) != (edge in flips)
        values = {"clk": clk, "valid": VDD * valid, "over": VDD * flagged,
                  "v1": VREF + v1_swing * math.sin(2 * math.pi * moment / (7 * PERIOD)),
                  "v2": v2, "vg": VREF + 1e-3 * math.cos(2 * math.pi * moment / (7 * PERIOD)),
                  "vrefp": VREF, "comp": VDD * comp}
        values |= {f"code{bit}": VDD * (code >> bit & 1) * done for bit in range(13)}
        values |= {f"dac{bit}": VDD * (dac_code >> bit & 1) * (moment >= 520e-6) for bit in range(8)}
        columns["time"].append(moment)
        for name, value in values.items():
            columns[name].append(value)
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(path):
    environment = os.environ | {"SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, SCRIPT, "--data", str(path)], capture_output=True, text=True, env=environment)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("over, dac_code", [(1, 255), (1, 0), (0, 204)])
def test_flag_and_dac_code(over, dac_code):
    figures = over_post.analyse(record(over=over, dac_code=dac_code), VDD)
    assert figures["over_flag"] == over
    assert figures["dac_code"] == dac_code
    assert figures["valid_strobes"] == 1
    assert figures["decision_errors"] == 0


# 0 and 255 read the same in either bit order, so 1 and 8 against 128 and 16
# are what catch a reversed bus.
@pytest.mark.parametrize("dac_code, code", [(1, 1), (8, 4095), (128, 4096)])
def test_bit_order(dac_code, code):
    figures = over_post.analyse(record(over=0, dac_code=dac_code, code=code), VDD)
    assert figures["dac_code"] == dac_code
    assert figures["code"] == code


def test_flag_is_read_at_the_first_strobe():
    figures = over_post.analyse(record(strobes=2, stop=3090e-6 + 260 * PERIOD), VDD)
    assert figures["valid_strobes"] == 2
    assert figures["over_flag"] == 1


def test_peaks():
    figures = over_post.analyse(record(v1_swing=0.25), VDD)
    assert figures["v1_peak_mv"] == pytest.approx(250, rel=0.01)
    assert figures["vg_peak_mv"] == pytest.approx(1, rel=0.01)


def test_wrong_decisions_are_counted():
    figures = over_post.analyse(record(flips=(40, 41, 200)), VDD)
    assert figures["decision_errors"] == 3
    assert figures["decisions_judged"] == 315


def test_script_prints_figures(tmp_path):
    write(tmp_path / "overrange.dat", record(over=1, dac_code=0, code=0))
    done = run_script(tmp_path / "overrange.dat")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "over_flag = 1" in lines and "dac_code = 0" in lines and "valid_strobes = 1" in lines


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_no_strobe_fails(tmp_path):
    write(tmp_path / "overrange.dat", record(strobes=0))
    done = run_script(tmp_path / "overrange.dat")
    assert done.returncode != 0
    assert "no VALID strobe" in done.stderr
    assert "over_flag" not in done.stdout


def test_strobe_at_the_end_of_the_record_fails():
    with pytest.raises(waves.WaveError, match="before OVER can be read"):
        over_post.analyse(record(stop=3092e-6), VDD)


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "absent.dat")
    assert done.returncode != 0 and "cannot read" in done.stderr
    assert done.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "overrange.dat"
    write(path, record())
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    done = run_script(path)
    assert done.returncode != 0 and "not numeric" in done.stderr
    assert done.stdout == ""


def test_missing_vector_fails(tmp_path):
    columns = record()
    del columns["over"]
    write(tmp_path / "overrange.dat", columns)
    done = run_script(tmp_path / "overrange.dat")
    assert done.returncode != 0 and "lacks the vectors over" in done.stderr


def test_missing_environment_fails(tmp_path):
    write(tmp_path / "overrange.dat", record())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT, "--data", str(tmp_path / "overrange.dat")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0 and "SIGNOFF_VDD is not set" in done.stderr
