# ---------------------------------------------------------------------------
# test_loop_meas.py    loop gain and phase margin lines against ideal loops
# ---------------------------------------------------------------------------

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_params(name):
    line = next(l for l in (CASES / name).read_text().splitlines() if l.startswith(".param"))
    return {key: spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def run_deck(name):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the loop measurement cannot be checked"
    result = subprocess.run([ngspice, "-b", "-n", str(CASES / name)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for key, value in re.findall(r"^(gain_db|pm_deg|fc_hz) = (\S+)\s*$", log, re.M):
        figures.setdefault(key, []).append(float(value))
    return figures, log


def loop_gain(p, f):
    s = 1j * f
    t = p["a0"] / ((1 + s / p["f1"]) * (1 + s / p["f2"]))
    if "fhp" in p:
        t *= (s / p["fhp"]) / (1 + s / p["fhp"])
    if "fn" in p:
        w = f / p["fn"]
        t *= (1 - w * w + 1j * w / p["qz"]) / (1 - w * w + 1j * w / p["qp"])
    return t


def analytic_margin(p):
    # Every falling unity crossing on a fine grid, each refined by bisection in log f.
    grid = [10 ** (k / 2000) for k in range(-6000, 18001)]
    magnitude = [abs(loop_gain(p, f)) for f in grid]
    phase, unwrapped, last = [], 0.0, None
    for f in grid:
        angle = cmath.phase(loop_gain(p, f))
        if last is not None:
            unwrapped += (angle - last + math.pi) % (2 * math.pi) - math.pi
        else:
            unwrapped = angle
        last = angle
        phase.append(unwrapped)
    margins = []
    for k in range(1, len(grid)):
        if magnitude[k - 1] > 1 >= magnitude[k]:
            low, high = grid[k - 1], grid[k]
            for _ in range(60):
                mid = math.sqrt(low * high)
                low, high = (mid, high) if abs(loop_gain(p, mid)) > 1 else (low, mid)
            turn = cmath.phase(loop_gain(p, low)) - cmath.phase(loop_gain(p, grid[k - 1]))
            turn = (turn + math.pi) % (2 * math.pi) - math.pi
            margins.append((180 + math.degrees(phase[k - 1] + turn), low))
    return margins


def low_gain_db(p):
    return 20 * math.log10(abs(p["a0"] / (1 + 1j * 1e-3 / p["f1"])))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected_pm", [("loop_pm45.sp", 45.0), ("loop_pm65.sp", 65.0)])
def test_two_pole_margin(name, expected_pm):
    p = deck_params(name)
    (margin, crossing), = analytic_margin(p)
    assert margin == pytest.approx(expected_pm, abs=0.01)

    figures, log = run_deck(name)
    assert figures["pm_deg"] == [pytest.approx(margin, abs=1.0)], log
    assert figures["gain_db"] == [pytest.approx(low_gain_db(p), abs=0.2)], log
    assert figures["fc_hz"] == [pytest.approx(crossing, rel=0.02)], log


def test_integrator_uses_the_falling_crossing():
    p = deck_params("loop_integrator.sp")
    (margin, crossing), = analytic_margin(p)
    figures, log = run_deck("loop_integrator.sp")
    assert figures["pm_deg"] == [pytest.approx(margin, abs=1.0)], log
    assert figures["fc_hz"] == [pytest.approx(crossing, rel=0.02)], log
    assert figures["gain_db"] == [pytest.approx(low_gain_db(p), abs=0.2)], log


@pytest.mark.parametrize("name, worst_is_upper", [("loop_peak.sp", True), ("loop_notch.sp", False)])
def test_smallest_margin_of_two_crossings(name, worst_is_upper):
    p = deck_params(name)
    margins = analytic_margin(p)
    assert len(margins) == 2
    lower, upper = margins
    assert (upper[0] < lower[0]) == worst_is_upper
    assert abs(upper[0] - lower[0]) > 10

    worst = min(margins)
    figures, log = run_deck(name)
    assert figures["pm_deg"] == [pytest.approx(worst[0], abs=1.0)], log
    assert figures["fc_hz"] == [pytest.approx(worst[1], rel=0.02)], log


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_no_crossing_fails():
    figures, log = run_deck("loop_nocross.sp")
    assert "pm_deg" not in figures, log
    assert "Error: the loop gain never falls through unity" in log


def test_missing_return_node_fails():
    figures, log = run_deck("loop_badnode.sp")
    assert figures == {}, log
    assert "Error: loop.inc needs loop_inj and loop_ret and loop_out" in log
