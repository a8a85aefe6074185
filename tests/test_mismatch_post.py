# ---------------------------------------------------------------------------
# test_mismatch_post.py    known-answer tests of the mismatch figures
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_post  # noqa: E402
import waves  # noqa: E402

VDD, VREF = 1.2, 0.6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "mismatch_post.py")
CSTEPS = 48


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------
# The comparator record follows the deck: the clock rises at 61 us and every
# 2 us after, the input steps by 0.5 mV a period from -12 mV up and back, and
# out takes the decision of the last rising edge (high below the threshold).

TICK = 0.1e-6


def ramp(tick):
    steps = (tick - 600) // 20
    return -12e-3 + 0.5e-3 * max(0, min(steps, 2 * CSTEPS - steps))


def comparator_record(threshold, stop=256e-6, chatter=False):
    """Ticks of 0.1 us: the ramp steps at 600 + 20 k and the clock rises at 610 + 20 k."""
    rows = []
    out = 0.0
    for tick in range(int(round(stop / TICK)) + 1):
        since = tick - 610
        clk = VDD if since >= 0 and since % 20 < 10 else 0.0
        if since >= 0 and since % 20 == 0:
            out = VDD if ramp(tick) < threshold else 0.0
            if chatter and (since // 20) % 7 == 3:
                out = VDD - out
        rows.append((tick * TICK, clk, out, ramp(tick)))
    return rows


def write_run(folder, points, threshold=0.0, log_extra="", chatter=False):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: clinic-ohm mismatch\n")
        for name, value in points.items():
            handle.write(f"{name} = {value}\n")
        handle.write(log_extra)
    with open(os.path.join(folder, "mismatch_cmp.dat"), "w") as handle:
        handle.write("time clk out inn\n")
        for row in comparator_record(threshold, chatter=chatter):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def nominal(vsens=0.4, ifb=62.5e-9, v2_zero=0.0, v2_one=7e-3, dac_fs=-255.5 * 1.953125e-9):
    return {"vsens_v": vsens, "ifb_up_a": ifb, "ifb_down_a": -ifb, "iref_a": -1e-7, "idac_fs_a": dac_fs,
            "v2_zero_v": v2_zero, "v2_one_v": v2_one}


def run_script(folder, range_sel="1"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2",
                                "SIGNOFF_VREF": "0.6", "SIGNOFF_RANGE_SEL": range_sel}
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)


# ---------------------------------------------------------------------------
# Step error
# ---------------------------------------------------------------------------
# A sensor voltage 1 % high lengthens the step by 1 %, an Ifb 1 % high
# shortens it by 1/1.01.

def test_ideal_blocks(tmp_path):
    write_run(tmp_path, nominal())
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["gain_code"] == 0
    assert figures["step_error_codes"] == pytest.approx(0, abs=1e-3)
    assert figures["step_error_untrimmed_codes"] == pytest.approx(0, abs=1e-3)
    assert figures["vsens_err_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["ifb_err_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("vsens, ifb, expected", [
    (0.404, 62.5e-9, 2.648),
    (0.4, 63.125e-9, 264.8 * (1 / 1.01 - 1)),
    (0.404, 63.125e-9, 0.0),
    (0.396, 61.875e-9, 0.0),
])
def test_untrimmed_step_error(tmp_path, vsens, ifb, expected):
    write_run(tmp_path, nominal(vsens=vsens, ifb=ifb))
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["step_error_untrimmed_codes"] == pytest.approx(expected, abs=2e-3)


# ---------------------------------------------------------------------------
# Gain trim
# ---------------------------------------------------------------------------
# Ifb 2 % high: g = round(512 x 0.02) = 10, and the step reads
# 264.8 x (522 / 512 / 1.02 - 1) = -0.122 codes off. The third and fourth
# cases have the sensor voltage and Ifb off in opposite directions, and at
# 12 % the code is 61, where 512 x (1 - 1 / 1.12) would give 55.

@pytest.mark.parametrize("vsens, ifb, code, residual", [
    (0.4, 63.75e-9, 10, -0.1217),
    (0.404, 62.5e-9, -5, 0.0362),
    (0.4012, 61.25e-9, -12, -0.1372),
    (0.3988, 64.375e-9, 17, 0.0266),
    (0.4, 70e-9, 61, -0.2032),
])
def test_gain_trim(tmp_path, vsens, ifb, code, residual):
    write_run(tmp_path, nominal(vsens=vsens, ifb=ifb))
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["gain_code"] == code
    assert figures["step_error_codes"] == pytest.approx(residual, abs=2e-3)


# Within the range the residual is at most half a trim step of the step
@pytest.mark.parametrize("ifb_err", [-0.11, -0.052, -0.0131, 0.0007, 0.0243, 0.077, 0.12])
def test_residual_within_half_step(ifb_err):
    ratio = 1 / (1 + ifb_err)
    code = mismatch_post.gain_code(ratio)
    assert -64 < code < 63
    bound = 264.8 * ratio * 0.5 / 512
    assert abs(mismatch_post.trimmed_step_error(ratio, code)) <= bound + 1e-9


# Beyond the range the code clips and the leftover is reported
@pytest.mark.parametrize("ifb, code, residual, untrimmed", [
    (71.875e-9, 63, -6.2062, -34.5391),
    (53.125e-9, -64, 7.7882, 46.7294),
])
def test_gain_clips(tmp_path, ifb, code, residual, untrimmed):
    write_run(tmp_path, nominal(ifb=ifb))
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["gain_code"] == code
    assert figures["step_error_codes"] == pytest.approx(residual, abs=2e-3)
    assert figures["step_error_untrimmed_codes"] == pytest.approx(untrimmed, abs=2e-3)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan")])
def test_gain_code_needs_a_positive_ratio(ratio):
    with pytest.raises(waves.WaveError, match="not a positive ratio"):
        mismatch_post.gain_code(ratio)


def test_ifb_scales_by_range(tmp_path):
    write_run(tmp_path, nominal(ifb=6.25e-9))
    assert mismatch_post.analyse(tmp_path, VDD, VREF, 0)["ifb_err_pct"] == pytest.approx(0, abs=1e-4)
    assert mismatch_post.analyse(tmp_path, VDD, VREF, 2)["ifb_err_pct"] == pytest.approx(-99, abs=1e-3)


@pytest.mark.parametrize("range_sel, full_scale, expected", [
    (1, -255.5 * 1.953125e-9, 0.0),
    (1, -255.5 * 1.953125e-9 * 1.02, 2.0),
    (0, -255.5 * 1.953125e-10 * 0.97, -3.0),
    (2, -255.5 * 1.953125e-9, -90.0),
])
def test_dac_lsb(tmp_path, range_sel, full_scale, expected):
    write_run(tmp_path, nominal(dac_fs=full_scale))
    assert mismatch_post.analyse(tmp_path, VDD, VREF, range_sel)["dac_lsb_err_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("up, down", [(61.875e-9, -63.75e-9), (63.75e-9, -61.875e-9)])
def test_unequal_up_and_down_are_averaged(tmp_path, up, down):
    points = nominal()
    points["ifb_up_a"], points["ifb_down_a"] = up, down
    write_run(tmp_path, points)
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["ifb_err_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["gain_code"] == 3


# ---------------------------------------------------------------------------
# Comparator threshold and residual
# ---------------------------------------------------------------------------
# A decision is high where the residual exceeds -(threshold - v2_zero) over
# V2 per LSB, so a positive threshold moves the search's residual negative.

@pytest.mark.parametrize("threshold", [3.2e-3, -5.1e-3, 0.1e-3])
def test_threshold(tmp_path, threshold):
    write_run(tmp_path, nominal(), threshold=threshold)
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["cmp_threshold_mv"] == pytest.approx(threshold * 1e3, abs=0.26)


@pytest.mark.parametrize("threshold, v2_zero, shift", [
    (3.2e-3, -1e-3, -(3.25 + 1) / 7),
    (-5.1e-3, 2e-3, (5.25 + 2) / 7),
])
def test_residual_shift(tmp_path, threshold, v2_zero, shift):
    write_run(tmp_path, nominal(v2_zero=v2_zero, v2_one=v2_zero + 7e-3), threshold=threshold)
    figures = mismatch_post.analyse(tmp_path, VDD, VREF, 1)
    assert figures["v2_per_lsb_mv"] == pytest.approx(7, abs=1e-6)
    assert figures["residual_shift_lsb"] == pytest.approx(shift, abs=1e-3)
    assert figures["residual_worst_lsb"] == pytest.approx(shift + math.copysign(0.5, shift), abs=1e-3)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, nominal(vsens=0.404), threshold=3.2e-3)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_code = -5\n" in result.stdout
    assert "step_error_codes = 0.036\n" in result.stdout
    assert "step_error_untrimmed_codes = 2.648\n" in result.stdout
    assert "residual_worst_lsb = " in result.stdout


# ---------------------------------------------------------------------------
# Bad runs
# ---------------------------------------------------------------------------

def test_wrong_sign_of_v2_per_lsb_fails(tmp_path):
    write_run(tmp_path, nominal(v2_zero=1e-3, v2_one=-6e-3))
    with pytest.raises(waves.WaveError, match="not a positive step"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


def test_threshold_outside_ramp_fails(tmp_path):
    write_run(tmp_path, nominal(), threshold=20e-3)
    with pytest.raises(waves.WaveError, match="turned 0 times"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


def test_chattering_comparator_fails(tmp_path):
    write_run(tmp_path, nominal(), threshold=1e-3, chatter=True)
    with pytest.raises(waves.WaveError, match="not once each"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


def test_transient_op_fails(tmp_path):
    write_run(tmp_path, nominal(), log_extra="Note: Transient op started\n")
    with pytest.raises(waves.WaveError, match="transient op"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


def test_zero_feedback_current_fails(tmp_path):
    write_run(tmp_path, nominal(ifb=0.0))
    with pytest.raises(waves.WaveError, match="no scale"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


def test_twice_printed_point_fails(tmp_path):
    write_run(tmp_path, nominal(), log_extra="vsens_v = 0.41\n")
    with pytest.raises(waves.WaveError, match="2 times"):
        mismatch_post.analyse(tmp_path, VDD, VREF, 1)


@pytest.mark.parametrize("garble", ["missing_point", "garbled_point", "nan_point", "missing_data", "bad_range"])
def test_bad_input_fails_the_script(tmp_path, garble):
    points = nominal()
    if garble == "missing_point":
        del points["ifb_down_a"]
    if garble == "garbled_point":
        points["vsens_v"] = "nan(ind)"
    if garble == "nan_point":
        points["ifb_up_a"] = "nan"
    write_run(tmp_path, points)
    if garble == "missing_data":
        os.remove(tmp_path / "mismatch_cmp.dat")
    result = run_script(tmp_path, range_sel="3" if garble == "bad_range" else "1")
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_folder_setting_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
