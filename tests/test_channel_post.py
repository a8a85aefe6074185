# ---------------------------------------------------------------------------
# test_channel_post.py    known-answer tests of the channel measurements
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import channel_post  # noqa: E402
import waves  # noqa: E402

VDD, VREF, IREF, PERIOD = 1.2, 0.6, 1e-7, 10e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "channel_post.py")


# ---------------------------------------------------------------------------
# Synthetic channel record
# ---------------------------------------------------------------------------
# Clock rising at 5 us + n T. VALID high for one period at the given ends.
# comp toggles every period as V2 crosses VREF, fb_up follows it half a
# period later.

def record(code_a=4000, code_b=4265, end_a=2600e-6, swing_v1=0.2, supply=(-4e-6, -1e-8, 2e-9), sensor=4e-7,
           fb_delay=0.5, points=20):
    end_b = end_a + 257 * PERIOD
    stop = end_b + 3 * PERIOD
    step = PERIOD / points
    columns = {name: [] for name in ["time"] + channel_post.VECTORS}
    for index in range(int(stop / step) + 1):
        moment = index * step
        phase = (moment - 5e-6) / PERIOD
        cycle = math.floor(phase)
        within = phase - cycle
        clk = VDD if 0 <= within < 0.5 and moment >= 5e-6 else 0.0
        decided = cycle % 2 == 0
        applied_cycle = math.floor(phase - fb_delay)
        fbup = VDD if applied_cycle % 2 == 0 else 0.0
        comp = VDD if decided else 0.0
        valid = VDD if end_a <= moment < end_a + PERIOD or end_b <= moment < end_b + PERIOD else 0.0
        code = code_a if end_a <= moment < end_b else code_b if moment >= end_b else 0
        values = {"clk": clk, "valid": valid, "comp": comp, "fbup": fbup, "fben": VDD,
                  "v1": VREF + swing_v1 * math.sin(2 * math.pi * moment / (7 * PERIOD)),
                  "v2": VREF + (-1 if math.floor(phase + 0.25) % 2 == 0 else 1)
                  * (0.05 + 0.05 * abs(math.sin(2 * math.pi * moment / (9 * PERIOD)))),
                  "vg": VREF + 1e-3, "vrefp": VREF, "ivdd": supply[0], "ivref": supply[1], "ivdump": supply[2],
                  "viref": 0.5, "isens": -sensor}
        values |= {f"code{bit}": VDD * (code >> bit & 1) for bit in range(13)}
        columns["time"].append(moment)
        for name, value in values.items():
            columns[name].append(value)
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_step_is_264_8_codes():
    assert channel_post.ideal_step(0.6, 1e-7, 1e6, 0.01, 1) == pytest.approx(264.79, abs=0.01)


def test_ideal_step_scales_with_the_range():
    # 100 kOhm on range 2 and 10 MOhm on range 0 sit at the same share of Ifb
    assert channel_post.ideal_step(0.6, 1e-7, 1e5, 0.01, 2) == pytest.approx(264.79, abs=0.01)
    assert channel_post.ideal_step(0.6, 1e-7, 1e7, 0.01, 0) == pytest.approx(264.79, abs=0.01)
    assert channel_post.ideal_step(0.6, 1e-7, 1e6, 0.01, 2) == pytest.approx(26.479, abs=0.01)
    with pytest.raises(waves.WaveError):
        channel_post.ideal_step(0.6, 1e-7, 1e6, 0.01, 3)


def test_step_power_and_swings():
    figures = channel_post.analyse(record(), VDD, VREF, IREF, 1e6, 0.01, 1)
    assert figures["code_a"] == 4000 and figures["code_b"] == 4265
    assert figures["step_error_codes"] == pytest.approx(265 - 264.79, abs=0.01)
    expected = 4e-6 * VDD + 1e-8 * VREF + 2e-9 * VREF + IREF * 0.5 - VDD * 4e-7
    assert figures["power_uw"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert figures["v1_peak_mv"] == pytest.approx(200, rel=0.01)
    assert figures["v2_peak_mv"] == pytest.approx(100, rel=0.01)
    assert figures["vg_peak_mv"] == pytest.approx(1, rel=0.01)
    assert figures["fb_follow_errors"] == 0
    assert figures["fb_delay_min_us"] == pytest.approx(5, abs=0.3)
    assert figures["decision_errors"] == 0 and figures["decisions_judged"] > 500


def test_decisions_against_v2_are_caught():
    columns = record()
    columns["comp"] = [VDD - value for value in columns["comp"]]
    figures = channel_post.analyse(columns, VDD, VREF, IREF, 1e6, 0.01, 1)
    assert figures["decision_errors"] == figures["decisions_judged"] > 500


def test_small_inputs_are_not_judged():
    columns = record()
    columns["v2"] = [VREF + (value - VREF) * 0.01 for value in columns["v2"]]
    assert channel_post.analyse(columns, VDD, VREF, IREF, 1e6, 0.01, 1)["decisions_judged"] == 0


def test_negative_step_keeps_its_sign():
    figures = channel_post.analyse(record(code_a=4265, code_b=4000), VDD, VREF, IREF, 1e6, 0.01, 1)
    assert figures["step_error_codes"] == pytest.approx(-265 - 264.79, abs=0.01)


def test_feedback_a_full_period_late_is_caught():
    figures = channel_post.analyse(record(fb_delay=1.0), VDD, VREF, IREF, 1e6, 0.01, 1)
    assert figures["fb_follow_errors"] > 200


def test_feedback_inverted_is_caught():
    columns = record()
    columns["fbup"] = [VDD - value for value in columns["fbup"]]
    assert channel_post.analyse(columns, VDD, VREF, IREF, 1e6, 0.01, 1)["fb_follow_errors"] > 200


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_one_conversion_fails():
    columns = record()
    columns["valid"] = [value if moment < 2700e-6 else 0.0 for moment, value in zip(columns["time"], columns["valid"])]
    with pytest.raises(waves.WaveError, match="two conversions"):
        channel_post.analyse(columns, VDD, VREF, IREF, 1e6, 0.01, 1)


def run_script(path):
    environment = os.environ | {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6", "SIGNOFF_IREF": "1e-7"}
    return subprocess.run([sys.executable, SCRIPT, "--data", str(path), "--rsensor", "1e6", "--fall", "0.01"],
                          capture_output=True, text=True, env=environment)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "channel.dat", record(points=10))
    done = run_script(tmp_path / "channel.dat")
    assert done.returncode == 0, done.stderr
    assert "step_error_codes = 0.208" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "absent.dat")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "channel.dat"
    write(path, record(points=10))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    done = run_script(path)
    assert done.returncode != 0 and "not numeric" in done.stderr


def test_missing_vector_fails(tmp_path):
    columns = record(points=10)
    del columns["isens"]
    write(tmp_path / "channel.dat", columns)
    done = run_script(tmp_path / "channel.dat")
    assert done.returncode != 0 and "isens" in done.stderr


def test_script_takes_the_run_point_from_the_environment(tmp_path):
    write(tmp_path / "channel.dat", record(points=10))
    environment = os.environ | {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6", "SIGNOFF_IREF": "1e-7",
                                "SIGNOFF_RSENSOR": "1e5", "SIGNOFF_RANGE_SEL": "2.0"}
    done = subprocess.run([sys.executable, SCRIPT, "--data", str(tmp_path / "channel.dat"), "--fall", "0.01"],
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert "step_error_codes = 0.208" in done.stdout
    environment["SIGNOFF_RANGE_SEL"] = "two"
    done = subprocess.run([sys.executable, SCRIPT, "--data", str(tmp_path / "channel.dat"), "--fall", "0.01"],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
