# ---------------------------------------------------------------------------
# test_bias_benches.py    measurement scripts of the bias amplifier benches
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_deck(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", output, re.M)]


# ---------------------------------------------------------------------------
# settle.inc
# ---------------------------------------------------------------------------

def settle_deck(source, t0="10u", t1="29.9u", tol="40u", vector="set_sig = v(s)"):
    return f"""settle test
{source}
rs s 0 1meg
.control
tran 5n 30u 0 5n
let {vector}
let set_t0  = {t0}
let set_t1  = {t1}
let set_tol = {tol}
source benches/lib/settle.inc
echo settle_us = $&set_us
.endc
.end
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_exponential(tmp_path, sign):
    source = f"bs s 0 v = time > 10u ? {sign}*4m*(1 - exp(-(time-10u)/1u)) : 0"
    code, output = run_deck(tmp_path, settle_deck(source))
    assert code == 0, output
    assert figures(output, "settle_us") == pytest.approx([math.log(100)], abs=0.03)


@pytest.mark.parametrize("first, second, expected", [("1m", "0.1m", 6.8), ("0.1m", "1m", 6.98)])
def test_settle_takes_the_last_excursion(tmp_path, first, second, expected):
    source = (f"vs s 0 pwl(0 0 12u 0 12.5u {first} 13u 0 16u 0 16.5u {second} 17u 0)")
    code, output = run_deck(tmp_path, settle_deck(source))
    assert code == 0, output
    assert figures(output, "settle_us") == pytest.approx([expected], abs=0.02)


def test_settle_drift_reports_the_window(tmp_path):
    source = "bs s 0 v = time > 10u ? 100*(time-10u) : 0"
    code, output = run_deck(tmp_path, settle_deck(source))
    assert code == 0, output
    assert figures(output, "settle_us") == pytest.approx([19.9], abs=0.01)
    assert "has not settled" in output


def test_settle_rejects_a_reversed_window(tmp_path):
    source = "bs s 0 v = 0"
    code, output = run_deck(tmp_path, settle_deck(source, t0="20u", t1="10u"))
    assert code == 1
    assert "Error: settle.inc needs set_t0 before set_t1" in output
    assert not figures(output, "settle_us")


def test_settle_rejects_a_missing_signal(tmp_path):
    source = "bs s 0 v = 0"
    code, output = run_deck(tmp_path, settle_deck(source, vector="other = v(s)"))
    assert code == 1
    assert "Error: settle.inc needs the vector set_sig" in output


def test_settle_rejects_a_window_past_the_run(tmp_path):
    source = "bs s 0 v = 0"
    code, output = run_deck(tmp_path, settle_deck(source, t1="40u"))
    assert code == 1
    assert "window ends after the simulation" in output


# ---------------------------------------------------------------------------
# track.inc
# ---------------------------------------------------------------------------

def track_deck(up="20u", down="40u", stop="60u"):
    return f"""track test
vg   vg   0  pwl(0 0.596 20u 0.596 20.02u 0.6 40u 0.6 40.02u 0.596)
bo   oi   0  v = 0.196 + 0.9*(v(vg) - 0.596)
ro   oi   out 1k
co   out  0  0.5n
vref ref  0  0.3997
vsup sup  0  1.2
rsup sup  0  {1.2 / 0.7e-6:.6g}
.control
tran 5n {stop} 0 5n
let trk_vg   = v(vg)
let trk_out  = v(out)
let trk_ref  = v(ref)
let trk_idd  = i(vsup)
let trk_up   = {up}
let trk_down = {down}
let trk_tol  = 40u
source benches/lib/track.inc
.endc
.end
"""


def test_track_known_follower(tmp_path):
    code, output = run_deck(tmp_path, track_deck())
    assert code == 0, output
    assert figures(output, "err_mv") == pytest.approx([0.3], abs=1e-3)
    assert figures(output, "track_gain") == pytest.approx([0.9], abs=1e-3)
    assert figures(output, "idd_ua") == pytest.approx([0.7], abs=1e-3)
    settle = 0.5 * math.log(0.9 * 4e-3 / 40e-6)
    assert figures(output, "settle_us") == pytest.approx([settle, settle], abs=0.04)


def test_track_rejects_swapped_edges(tmp_path):
    code, output = run_deck(tmp_path, track_deck(up="40u", down="20u"))
    assert code == 1
    assert "Error: track.inc needs trk_up before trk_down" in output


def test_track_rejects_a_short_run(tmp_path):
    code, output = run_deck(tmp_path, track_deck(stop="50u"))
    assert code == 1
    assert "one step past trk_down" in output


# ---------------------------------------------------------------------------
# dda_loop.inc
# ---------------------------------------------------------------------------
# Three RC sections give the stage poles and the mirror pole of a DDA whose
# loop gain is known, and the closed-loop transfers are built from them.

GAIN, BETA = 1000.0, 0.3
POLES = {"p1": 1e3, "p2": 3e6, "pm": 10e6}


def loop_deck(hr="dda_hr = ar/(1 + tb)"):
    sections = "\n".join(
        f"r{name} in {name} 1k\nc{name} {name} 0 {1 / (2 * math.pi * 1e3 * pole):.6g}"
        for name, pole in POLES.items())
    return f"""loop test
vin in 0 dc 0 ac 1
{sections}
.control
ac dec 20 1 1g
let at   = {GAIN}*v(p1)*v(p2)
let mir  = v(pm)
let tb   = at*mir
let ag   = at
let ar   = -mir*ag
let dda_ht   = at/(1 + tb)
let dda_hg   = ag/(1 + tb)
let {hr}
let dda_beta = {BETA}*frequency/frequency
source benches/lib/dda_loop.inc
.endc
.end
"""


def expected_margin():
    def loop(frequency):
        s = 2j * math.pi * frequency
        low = [1 / (1 + s / (2 * math.pi * pole)) for pole in POLES.values()]
        return GAIN * low[0] * low[1] * (low[2] - BETA)

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    phase = math.degrees(math.atan2(loop(low).imag, loop(low).real))
    return 180 + phase, low


def test_loop_extraction_known_loop(tmp_path):
    code, output = run_deck(tmp_path, loop_deck())
    assert code == 0, output
    margin, crossing = expected_margin()
    assert figures(output, "pm_deg") == pytest.approx([margin], abs=1.0)
    assert figures(output, "fc_hz") == pytest.approx([crossing], rel=0.03)
    assert figures(output, "gain_db") == pytest.approx([20 * math.log10(GAIN * (1 - BETA))],
                                                      abs=0.1)


def test_loop_extraction_rejects_a_missing_transfer(tmp_path):
    code, output = run_deck(tmp_path, loop_deck(hr="other = ar"))
    assert code == 1
    assert "Error: dda_loop.inc needs the AC vector dda_hr" in output
    assert not figures(output, "pm_deg")


# ---------------------------------------------------------------------------
# bias_offset.sp
# ---------------------------------------------------------------------------
# The amplifier is replaced by a follower with a known offset, and the divider
# by three resistors, so the deck's own figure is checked.

def offset_deck(offset, amplifier=None):
    deck = (ROOT / "benches" / "bias_offset.sp").read_text()
    follower = amplifier or f"bota  out  0    v = v(vg) - (v(vref) - v(tap)) - {offset}"
    deck = re.sub(r"^xota .*$", follower, deck, flags=re.M)
    divider = """.param vdd = 1.2 vref = 0.6
.subckt vdiv vref tap vss
r1 vref mid 400k
r2 mid  tap 400k
r3 tap  vss 400k
.ends vdiv
"""
    return deck.replace(".control", divider + ".control", 1)


@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_offset_known_follower(tmp_path, offset):
    code, output = run_deck(tmp_path, offset_deck(offset))
    assert code == 0, output
    assert figures(output, "offset_mv") == pytest.approx([1e3 * offset], abs=1e-3)


def test_offset_rejects_a_missing_operating_point(tmp_path):
    deck = re.sub(r"^op$", "", offset_deck(1e-3), flags=re.M)
    code, output = run_deck(tmp_path, deck)
    assert code == 1
    assert "Error: bias_offset.sp has no operating point" in output
    assert not figures(output, "offset_mv")
