# ---------------------------------------------------------------------------
# test_fb_post.py    tests of the fb bench's figure script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "fb_post.py")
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

def test_ideal_currents():
    values = figures("fb_ramp")
    assert sorted(values) == ["fb_comp_r%d_pct" % r for r in range(3)] + \
        ["fb_err_r%d_pct" % r for r in range(3)]
    for value in values.values():
        assert abs(value) < 1e-6


def test_offsets_keep_their_sign_and_size():
    # Up 2 % high on range 1, whose mean is then 1 % high; both 1 % low on
    # range 2; range 0 exact.
    values = figures("fb_offsets")
    assert values["fb_err_r0_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["fb_err_r1_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["fb_err_r2_pct"] == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("case, worst", [("fb_comp_down", 0.8), ("fb_comp_up", -0.8)])
def test_compliance_is_the_larger_move_with_its_sign(case, worst):
    # Up 0.5 % low at -100 mV and down 0.8 % high at +100 mV, then the
    # magnitudes swapped; both moves are on the 500 nA range alone.
    values = figures(case)
    assert values["fb_comp_r1_pct"] == pytest.approx(worst, abs=1e-4)
    assert values["fb_comp_r0_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["fb_comp_r2_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["fb_err_r1_pct"] == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("fb_no_comp", "no value for fb_down_hi_r2"),
    ("fb_negative", "fb_down_r2 is -6.25e-07, not a positive current"),
    ("fb_unconverged", "transient op"),
])
def test_bad_input_fails_with_a_message(case, message):
    assert message in failure(case)


def test_missing_file(tmp_path):
    result = run(str(tmp_path))
    assert result.returncode != 0
    assert "fb_points.txt is missing" in result.stderr


def test_no_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(None, environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
