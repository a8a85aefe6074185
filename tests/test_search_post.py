# ---------------------------------------------------------------------------
# test_search_post.py    known-answer tests of the search measurements
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import search_post  # noqa: E402
import waves  # noqa: E402

VDD, VREF, IREF, PERIOD = 1.2, 0.6, 1e-7, 10e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "search_post.py")


# ---------------------------------------------------------------------------
# Synthetic search record
# ---------------------------------------------------------------------------
# The search ends at the falling edge at 510 us, VALID follows 257 periods
# later. The last trial leaves trial_lsb, the final code residual_lsb.

def record(range_sel=1, residual_lsb=0.3, trial_lsb=0.8, v2_trial=-8e-3, dac_code=204, code=4100, points=20):
    unit = search_post.lsb(IREF, range_sel)
    end = 510e-6
    strobe = end + 257 * PERIOD
    stop = strobe + 2 * PERIOD
    sensor = 204.8 * unit
    step = PERIOD / points
    columns = {name: [] for name in ["time"] + search_post.VECTORS}
    for index in range(int(stop / step) + 1):
        moment = index * step
        phase = (moment - 5e-6) / PERIOD
        clk = VDD if moment >= 5e-6 and phase - math.floor(phase) < 0.5 else 0.0
        searching = moment < end
        idac = sensor - (trial_lsb if searching else residual_lsb) * unit
        values = {"clk": clk, "valid": VDD if strobe <= moment < strobe + PERIOD else 0.0,
                  "half": 0.0 if searching else VDD, "v2": VREF + (v2_trial if searching else 0.0),
                  "vg": VREF + 2e-3 * math.sin(moment / PERIOD), "vrefp": VREF,
                  "comp": VDD if searching and v2_trial < 0 else 0.0, "isens": sensor, "idac": idac}
        values |= {f"code{bit}": VDD * (code >> bit & 1) * (moment >= strobe) for bit in range(13)}
        values |= {f"dac{bit}": VDD * (dac_code >> bit & 1) * (not searching) for bit in range(8)}
        columns["time"].append(moment)
        for name, value in values.items():
            columns[name].append(value)
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_lsb_of_each_range():
    assert search_post.lsb(1e-7, 1) == pytest.approx(1.953125e-9)
    assert search_post.lsb(1e-7, 2) == pytest.approx(19.53125e-9)
    assert search_post.lsb(1e-7, 0) == pytest.approx(0.1953125e-9)


@pytest.mark.parametrize("range_sel", [0, 1, 2])
@pytest.mark.parametrize("residual", [0.3, -0.7])
def test_residual_and_sign(range_sel, residual):
    figures = search_post.analyse(record(range_sel, residual), VDD, VREF, IREF, range_sel)
    assert figures["residual_lsb"] == pytest.approx(residual, abs=1e-3)


def test_v2_per_lsb_code_and_peak():
    figures = search_post.analyse(record(), VDD, VREF, IREF, 1)
    assert figures["last_trial_lsb"] == pytest.approx(0.8, abs=1e-3)
    assert figures["v2_per_lsb_mv"] == pytest.approx(-10, abs=0.01)
    assert figures["dac_code"] == 204 and figures["code"] == 4100
    assert figures["vg_peak_mv"] == pytest.approx(2, rel=0.01)
    assert figures["decision_errors"] == 0 and figures["decisions_judged"] > 40


def test_decisions_against_v2_are_caught():
    columns = record()
    columns["v2"] = [2 * VREF - value for value in columns["v2"]]
    figures = search_post.analyse(columns, VDD, VREF, IREF, 1)
    assert figures["decision_errors"] == figures["decisions_judged"] > 40


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_search_that_never_ends_fails():
    columns = record()
    columns["half"] = [0.0] * len(columns["half"])
    with pytest.raises(waves.WaveError, match="did not end"):
        search_post.analyse(columns, VDD, VREF, IREF, 1)


def test_unknown_range_fails():
    with pytest.raises(waves.WaveError, match="range_sel"):
        search_post.lsb(1e-7, 3)


def run_script(path, range_sel="1"):
    environment = os.environ | {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6", "SIGNOFF_IREF": "1e-7",
                                "SIGNOFF_RANGE_SEL": range_sel}
    return subprocess.run([sys.executable, SCRIPT, "--data", str(path)], capture_output=True, text=True, env=environment)


def test_script_prints_residual(tmp_path):
    write(tmp_path / "search.dat", record(points=10))
    done = run_script(tmp_path / "search.dat")
    assert done.returncode == 0, done.stderr
    assert "residual_lsb = 0.3" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "absent.dat")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "search.dat"
    write(path, record(points=10))
    lines = path.read_text().split("\n")
    lines[30] = " ".join(lines[30].split()[:-2])
    path.write_text("\n".join(lines))
    done = run_script(path)
    assert done.returncode != 0 and "columns" in done.stderr


def test_repeated_time_point_is_accepted(tmp_path):
    path = tmp_path / "search.dat"
    write(path, record(points=10))
    lines = path.read_text().split("\n")
    lines.insert(50, lines[50])
    path.write_text("\n".join(lines))
    done = run_script(path)
    assert done.returncode == 0, done.stderr
    assert "residual_lsb = 0.3" in done.stdout


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "search.dat"
    write(path, record(points=10))
    lines = path.read_text().split("\n")
    lines[50], lines[60] = lines[60], lines[50]
    path.write_text("\n".join(lines))
    done = run_script(path)
    assert done.returncode != 0 and "backwards" in done.stderr


def test_record_ending_in_the_conversion_gives_no_code():
    columns = record()
    keep = [index for index, moment in enumerate(columns["time"]) if moment < 910e-6]
    short = {name: [values[index] for index in keep] for name, values in columns.items()}
    figures = search_post.analyse(short, VDD, VREF, IREF, 1)
    assert "code" not in figures
    assert figures["residual_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_record_ending_at_the_search_fails():
    columns = record()
    keep = [index for index, moment in enumerate(columns["time"]) if moment < 530e-6]
    short = {name: [values[index] for index in keep] for name, values in columns.items()}
    with pytest.raises(waves.WaveError, match="ten periods"):
        search_post.analyse(short, VDD, VREF, IREF, 1)
