# ---------------------------------------------------------------------------
# test_dnl.py    tests of the dac bench's figure script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "dnl.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(directory, environment=None):
    arguments = [sys.executable, SCRIPT] + ([directory] if directory else [])
    return subprocess.run(arguments, capture_output=True, text=True, env=environment)


def figures(case):
    result = run(os.path.join(CASES, case))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def failure(case):
    result = run(os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_perfect_ramp():
    values = figures("dnl_ramp")
    assert values["dnl_lsb"] < 1e-6
    assert abs(values["fs_error_5u_pct"]) < 1e-6


@pytest.mark.parametrize("case, code", [("dnl_double_early", 100), ("dnl_double_late", 200)])
def test_double_step_is_the_worst_in_either_place(case, code):
    # A step of 2 LSB and one of 1.3 LSB; the end-point LSB is 256.3/255 of nominal.
    values = figures(case)
    assert values["dnl_lsb"] == pytest.approx(2 * 255 / 256.3 - 1, abs=1e-4)
    assert values["dnl_signed_lsb"] > 0
    assert values["dnl_code"] == code


def test_missing_code():
    values = figures("dnl_missing_code")
    assert values["dnl_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert values["dnl_signed_lsb"] < 0
    assert values["dnl_code"] == 128


def test_full_scale_error_keeps_its_sign_and_size():
    # Full scale 1 % high on the 5 uA range.
    values = figures("dnl_offsets")
    assert values["fs_error_5u_pct"] == pytest.approx(1.0, abs=1e-4)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("dnl_short", "255 codes, expected 256"),
    ("dnl_garbled", "is not a number"),
    ("dnl_no_fs", "no value for fs_5u"),
    ("dnl_leak", "operating point is suspect"),
    ("dnl_unconverged", "transient op"),
])
def test_bad_input_fails_with_a_message(case, message):
    assert message in failure(case)


def test_missing_files(tmp_path):
    result = run(str(tmp_path))
    assert result.returncode != 0
    assert "dac_codes.txt is missing" in result.stderr


def test_no_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(None, environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
