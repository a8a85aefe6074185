# ---------------------------------------------------------------------------
# test_comparator_post.py    known-answer tests of the comparator figures
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import comparator_post  # noqa: E402
import waves  # noqa: E402

VDD, VREF, PERIOD = 1.2, 0.6, 10e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "comparator_post.py")
SMALL = [1, -1, 0.5, -0.5, -1, 1, -0.5, 0.5, 1, -1, 0.5, -0.5, -1, 1, -0.5, 0.5]


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
# Clock rising at 5 us + n T with 2 ns edges. The comparator is ideal with a
# threshold, a decision delay and a 2 ns output edge. Each clock edge kicks
# inn by a triangle of the given height. Dense points lie around the edges.

def short_inputs():
    """Input at each decision in volts: the small set, then two ramps."""
    levels = [20e-3]
    for small in SMALL:
        levels += [-20e-3 if small > 0 else 20e-3, small * 1e-3]
    up = [-1.2e-3 + 0.05e-3 * step for step in range(49)]
    return levels + up + up[::-1][1:]


def grid(count):
    moments = set()
    for cycle in range(count + 1):
        base = cycle * PERIOD
        moments.update(base + offset * 1e-6 for offset in (0, 1, 2.45, 2.5, 3, 4, 7, 8, 9, 9.5))
        for edge in (base + 5e-6, base + 10e-6):
            moments.update(edge + step * 0.1e-9 for step in range(-40, 200))
    return sorted(moment for moment in moments if moment <= count * PERIOD + 9.6e-6)


def clock(moment):
    within = (moment - 5e-6) % PERIOD
    if moment < 5e-6:
        return 0.0
    if within < 2e-9:
        return VDD * within / 2e-9
    if within < 5e-6:
        return VDD
    if within < 5e-6 + 2e-9:
        return VDD * (1 - (within - 5e-6) / 2e-9)
    return 0.0


def record(inputs, threshold=0.0, delay=1.5e-9, kick=5e-3, polarity=1, points=None):
    """Ideal comparator: out high when inn - inp lies below the threshold (polarity +1)."""
    count = len(inputs)
    columns = {name: [] for name in ["time"] + comparator_post.VECTORS}
    for moment in points or grid(count):
        level = inputs[min(max(math.floor((moment - 2.5e-6) / PERIOD), 0), count - 1)]
        decided = math.floor((moment - 5e-6 - 1e-9 - delay) / PERIOD)
        share = ((moment - 5e-6 - 1e-9 - delay) % PERIOD) / 2e-9

        def state(index):
            if index < 0:
                return 0.0
            return VDD if (inputs[min(index, count - 1)] < threshold) == (polarity > 0) else 0.0
        now, old = state(decided), state(decided - 1)
        out = now if share >= 1 else old + (now - old) * share

        def distance(first):
            phase = (moment - first) % PERIOD
            return min(phase, PERIOD - phase)
        bump = max(0.0, 1 - min(distance(5e-6 + 1e-9), distance(10e-6 + 1e-9)) / 5e-9) * kick
        columns["time"].append(moment)
        columns["clk"].append(clock(moment))
        columns["cmp_out"].append(out)
        columns["src"].append(VREF + level)
        columns["inn"].append(VREF + level - bump)
        columns["ref"].append(VREF)
    return columns


def run_inputs(count, amplitude=3e-3, frequency=1.234e3):
    return [amplitude * math.sin(2 * math.pi * frequency * (5e-6 + n * PERIOD)) for n in range(count)]


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_script(tmp_path, bench, text=None, columns=None, vdd="1.2"):
    path = tmp_path / f"{bench}.dat"
    if columns is not None:
        write(path, columns)
    elif text is not None:
        path.write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, SCRIPT, "--bench", bench], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# ---------------------------------------------------------------------------
# Short bench
# ---------------------------------------------------------------------------

def test_short_known_answer():
    result = comparator_post.analyse_short(record(short_inputs(), threshold=0.31e-3, delay=1.5e-9, kick=5e-3),
                                           VDD, PERIOD, 16)
    assert result["small_decisions"] == 16
    assert result["wrong_decisions"] == 0
    assert result["regen_ns"] == pytest.approx(2.5, abs=0.1)
    assert result["offset_mv"] == pytest.approx(0.31, abs=0.03)
    assert result["hysteresis_mv"] == pytest.approx(0.0, abs=0.06)
    assert result["kickback_mv"] == pytest.approx(5.0, abs=0.3)


def test_short_threshold_between_small_inputs():
    result = comparator_post.analyse_short(record(short_inputs(), threshold=0.71e-3), VDD, PERIOD, 16)
    assert result["wrong_decisions"] == 4
    assert result["offset_mv"] == pytest.approx(0.71, abs=0.03)


def test_short_swapped_polarity():
    with pytest.raises(waves.WaveError, match="every small input"):
        comparator_post.analyse_short(record(short_inputs(), polarity=-1), VDD, PERIOD, 16)


def test_short_missing_small_input():
    inputs = short_inputs()
    with pytest.raises(waves.WaveError, match="15 small inputs"):
        comparator_post.analyse_short(record(inputs[:3] + inputs[5:]), VDD, PERIOD, 16)


def test_short_threshold_outside_ramps():
    with pytest.raises(waves.WaveError, match="threshold lies outside"):
        comparator_post.analyse_short(record(short_inputs(), threshold=3e-3), VDD, PERIOD, 16)


def test_short_script(tmp_path):
    result = run_script(tmp_path, "comparator", columns=record(short_inputs(), threshold=-0.21e-3))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wrong_decisions"] == 0
    assert values["offset_mv"] == pytest.approx(-0.21, abs=0.03)


# ---------------------------------------------------------------------------
# Long run
# ---------------------------------------------------------------------------

def test_run_counts_decisions():
    result = comparator_post.analyse_run(record(run_inputs(60), kick=0), VDD, PERIOD)
    assert result["decisions_done"] == 60
    assert result["sign_errors"] == 0
    assert 50 <= result["decisions_judged"] <= 60


def test_run_wrong_sign():
    inputs = run_inputs(60)
    result = comparator_post.analyse_run(record(inputs, polarity=-1, kick=0), VDD, PERIOD)
    judged = sum(abs(level) >= 0.2e-3 for level in inputs)
    assert result["sign_errors"] == judged == result["decisions_judged"]


def test_run_stopped_early():
    columns = record(run_inputs(60), kick=0)
    stop = 23 * PERIOD + 7e-6
    cut = {name: [value for moment, value in zip(columns["time"], values) if moment <= stop]
           for name, values in columns.items()}
    assert comparator_post.analyse_run(cut, VDD, PERIOD)["decisions_done"] == 23


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run_script(tmp_path, "comparator_run")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path):
    result = run_script(tmp_path, "comparator_run", text="time clk cmp_out inn src ref\n0 0 0 x 0 0\n")
    assert result.returncode != 0


def test_missing_vector(tmp_path):
    result = run_script(tmp_path, "comparator_run", text="time clk cmp_out inn src\n0 0 0 0 0\n1 0 0 0 0\n")
    assert result.returncode != 0
    assert "ref" in result.stderr


def test_missing_supply(tmp_path):
    result = run_script(tmp_path, "comparator_run", columns=record(run_inputs(5), kick=0), vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
