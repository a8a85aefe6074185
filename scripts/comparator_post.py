# ---------------------------------------------------------------------------
# comparator_post.py    decisions, threshold and kickback of the comparator
# ---------------------------------------------------------------------------

import argparse
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

VECTORS = ["clk", "cmp_out", "inn", "src", "ref"]

# Input classes, on V(inn) - V(inp)
SMALL_MAX = 1.5e-3
LARGE_MIN = 10e-3
RAMP_STEP_MAX = 0.2e-3
SIGN_DEADBAND = 0.2e-3

# Windows as parts of the clock period
HOLD_SAMPLE = 0.9
SETTLE_LIMIT = 0.45
KICK_BEFORE = 0.02
KICK_AFTER = 0.2


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------
# out is high when inp is above inn. A decision is read just before the next
# rising edge, and its input is the source behind the 10 kOhm at the edge.

def decisions(columns, vdd, period):
    time = columns["time"]
    half = vdd / 2
    found = []
    for edge in waves.crossings(time, columns["clk"], half, 1):
        if edge + HOLD_SAMPLE * period > time[-1]:
            break
        level = waves.sample(time, columns["src"], edge) - waves.sample(time, columns["ref"], edge)
        high = waves.sample(time, columns["cmp_out"], edge + HOLD_SAMPLE * period) > half
        found.append({"edge": edge, "input": level, "high": high, "right": high == (level < 0)})
    return found


def settle_time(columns, vdd, period, decision):
    """Last crossing of out at vdd/2, towards the decided level, after the edge."""
    time = columns["time"]
    direction = 1 if decision["high"] else -1
    stop = decision["edge"] + SETTLE_LIMIT * period
    edges = [moment for moment in waves.crossings(time, columns["cmp_out"], vdd / 2, direction)
             if decision["edge"] < moment <= stop]
    if not edges:
        raise waves.WaveError(f"out did not change after the edge at {decision['edge'] * 1e6:.3f} us")
    return edges[-1] - decision["edge"]


# ---------------------------------------------------------------------------
# Short bench
# ---------------------------------------------------------------------------

def small_set(found):
    """Small inputs that follow a large input of the opposite sign."""
    chosen = []
    for before, after in zip(found, found[1:]):
        if (abs(after["input"]) <= SMALL_MAX and abs(before["input"]) >= LARGE_MIN
                and (after["input"] > 0) != (before["input"] > 0)):
            chosen.append(after)
    return chosen


def threshold(found):
    """Mean flip point of the slow ramps, upwards and downwards, and their difference."""
    flips = {1: [], -1: []}
    for before, after in zip(found, found[1:]):
        step = after["input"] - before["input"]
        ramp = (abs(before["input"]) <= SMALL_MAX and abs(after["input"]) <= SMALL_MAX
                and 0 < abs(step) <= RAMP_STEP_MAX)
        if ramp and before["high"] != after["high"]:
            flips[1 if step > 0 else -1].append((before["input"] + after["input"]) / 2)
    if not flips[1] or not flips[-1]:
        raise waves.WaveError("the ramps did not move the decision both ways; the threshold lies outside them")
    upward = sum(flips[1]) / len(flips[1])
    downward = sum(flips[-1]) / len(flips[-1])
    return (upward + downward) / 2, upward - downward


def kickback(columns, vdd, period):
    """Largest |V(inn) - source| near any clock edge."""
    time = columns["time"]
    edges = (waves.crossings(time, columns["clk"], vdd / 2, 1) + waves.crossings(time, columns["clk"], vdd / 2, -1))
    peaks = []
    for edge in edges:
        start, stop = edge - KICK_BEFORE * period, edge + KICK_AFTER * period
        if start < time[0] or stop > time[-1]:
            continue
        first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
        peaks.append(max(abs(columns["inn"][index] - columns["src"][index]) for index in range(first, last)))
    if not peaks:
        raise waves.WaveError("no whole clock edge in the record")
    return max(peaks)


def millivolts(value):
    # Adding 0.0 prints a threshold of -0.0 as 0.0.
    return round(value * 1e3, 3) + 0.0


def analyse_short(columns, vdd, period, expected):
    found = decisions(columns, vdd, period)
    chosen = small_set(found)
    if len(chosen) != expected:
        raise waves.WaveError(f"{len(chosen)} small inputs after a large opposite one, {expected} expected")
    wrong = sum(not decision["right"] for decision in chosen)
    right = [decision for decision in chosen if decision["right"]]
    if not right:
        raise waves.WaveError("every small input was decided wrongly, so no regeneration time")
    regen = max(settle_time(columns, vdd, period, decision) for decision in right)
    offset, hysteresis = threshold(found)
    return {
        "small_decisions": len(chosen),
        "wrong_decisions": wrong,
        "regen_ns": round(regen * 1e9, 3),
        "offset_mv": millivolts(offset),
        "hysteresis_mv": millivolts(hysteresis),
        "kickback_mv": millivolts(kickback(columns, vdd, period)),
    }


# ---------------------------------------------------------------------------
# Long run
# ---------------------------------------------------------------------------
# The record ends early when the transient stops, so the decisions are
# counted from the data.

def analyse_run(columns, vdd, period):
    found = decisions(columns, vdd, period)
    judged = [decision for decision in found if abs(decision["input"]) >= SIGN_DEADBAND]
    return {
        "decisions_done": len(found),
        "sign_errors": sum(not decision["right"] for decision in judged),
        "decisions_judged": len(judged),
        "record_ms": round(columns["time"][-1] * 1e3, 4),
    }


def main():
    parser = argparse.ArgumentParser(description="comparator bench figures")
    parser.add_argument("--bench", choices=["comparator", "comparator_run"], required=True)
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/BENCH.dat)")
    parser.add_argument("--period", type=float, default=10e-6, help="clock period in s")
    parser.add_argument("--small", type=int, default=16, help="small inputs the short bench applies")
    arguments = parser.parse_args()
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.bench + ".dat")
    vdd = waves.environment("SIGNOFF_VDD", arguments.bench)

    def analysis():
        columns = waves.read_wrdata(data, ["time"] + VECTORS)
        if arguments.bench == "comparator":
            return analyse_short(columns, vdd, arguments.period, arguments.small)
        return analyse_run(columns, vdd, arguments.period)

    waves.print_figures(analysis)


if __name__ == "__main__":
    main()
