# ---------------------------------------------------------------------------
# mismatch_post.py    step and residual errors of one mismatch sample
# ---------------------------------------------------------------------------

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

IDEAL_STEP_CODES = 264.8
GAIN_UNIT = 512
GAIN_MIN, GAIN_MAX = -64, 63
FB_PER_IREF = {0: 0.0625, 1: 0.625, 2: 6.25}
POINTS = ["vsens_v", "ifb_up_a", "ifb_down_a", "iref_a", "idac_fs_a", "v2_zero_v", "v2_one_v"]
FULL_SCALE_LSB = 255.5
HOLD_SAMPLE = 0.9


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_points(path):
    if not os.path.isfile(path):
        raise waves.WaveError(f"{path} is missing; the mismatch deck did not run")
    with open(path) as handle:
        text = handle.read()
    if "Transient op started" in text:
        raise waves.WaveError(f"{path}: an operating point fell back to a transient op")
    points = {}
    for name in POINTS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise waves.WaveError(f"{path}: {name} is printed {len(found)} times, not once")
        try:
            points[name] = float(found[0])
        except ValueError:
            raise waves.WaveError(f"{path}: {name} = {found[0]!r} is not a number")
    return points


# ---------------------------------------------------------------------------
# Comparator threshold
# ---------------------------------------------------------------------------
# out is high when inp (VREF) is above inn. The input ramps up and then down;
# each direction's threshold is the mean of the inputs on either side of the
# turn, and the threshold is the mean of the two.

def threshold(columns, vdd, period):
    time = columns["time"]
    decided = []
    for edge in waves.crossings(time, columns["clk"], vdd / 2, 1):
        if edge + HOLD_SAMPLE * period > time[-1]:
            break
        high = waves.sample(time, columns["out"], edge + HOLD_SAMPLE * period) > vdd / 2
        decided.append((waves.sample(time, columns["inn"], edge), high))
    if len(decided) < 10:
        raise waves.WaveError(f"only {len(decided)} comparator decisions in the record")

    turns = []
    for (before, was_high), (after, is_high) in zip(decided, decided[1:]):
        if was_high != is_high:
            turns.append(((before + after) / 2, after > before))
    rising = [level for level, up in turns if up]
    falling = [level for level, up in turns if not up]
    if len(rising) != 1 or len(falling) != 1:
        raise waves.WaveError(
            f"the decision turned {len(rising)} times on the rising ramp and {len(falling)} times "
            "on the falling one, not once each; the threshold is outside the ramp or the comparator chatters")
    return (rising[0] + falling[0]) / 2


# ---------------------------------------------------------------------------
# Gain trim
# ---------------------------------------------------------------------------
# Calibration converts a known step and sets the code g that brings it to its
# ideal, and the sequencer then scales every result by (512 + g) / 512. The
# trimmed step is left unrounded to whole codes, as is the untrimmed one.

def gain_code(step_ratio):
    if not step_ratio > 0:
        raise waves.WaveError(f"the step is {step_ratio} times its ideal, not a positive ratio")
    wanted = math.floor(GAIN_UNIT * (1 / step_ratio - 1) + 0.5)
    return max(GAIN_MIN, min(GAIN_MAX, wanted))


def trimmed_step_error(step_ratio, code):
    return IDEAL_STEP_CODES * (step_ratio * (GAIN_UNIT + code) / GAIN_UNIT - 1)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# The step scales with the sensor voltage over Ifb. A decision of the search
# turns where V2 - VREF at the decision crosses the comparator's threshold,
# which moves the rounding of the search by the same current.

def analyse(directory, vdd, vref, range_sel):
    if range_sel not in FB_PER_IREF:
        raise waves.WaveError(f"range_sel {range_sel} is not 0, 1 or 2")
    points = read_points(os.path.join(directory, "run.log"))
    columns = waves.read_wrdata(os.path.join(directory, "mismatch_cmp.dat"), ["clk", "out", "inn"])

    iref = abs(points["iref_a"])
    vsens_err = points["vsens_v"] / (vref - vref / 3) - 1
    ifb = (abs(points["ifb_up_a"]) + abs(points["ifb_down_a"])) / 2
    if not ifb > 0 or not iref > 0:
        raise waves.WaveError(f"Ifb is {ifb} A and IREF {iref} A, so the step has no scale")
    ifb_err = ifb / (FB_PER_IREF[range_sel] * iref) - 1
    step_ratio = (1 + vsens_err) / (1 + ifb_err)
    code = gain_code(step_ratio)
    lsb = iref * 5 * 10 ** (range_sel - 1) / 256
    dac_lsb_err = abs(points["idac_fs_a"]) / FULL_SCALE_LSB / lsb - 1

    per_lsb = points["v2_one_v"] - points["v2_zero_v"]
    if per_lsb <= 0:
        raise waves.WaveError(f"V2 moved by {per_lsb * 1e3:.3f} mV for one LSB into VG, not a positive step")
    _, period = waves.clock_period(columns["time"], columns["clk"], vdd / 2)
    cmp_threshold = threshold(columns, vdd, period)
    shift = -(cmp_threshold - points["v2_zero_v"]) / per_lsb
    worst = shift + (0.5 if shift >= 0 else -0.5)

    return {
        "vsens_err_pct": round(100 * vsens_err, 4),
        "ifb_err_pct": round(100 * ifb_err, 4),
        "gain_code": code,
        "step_error_codes": round(trimmed_step_error(step_ratio, code), 3),
        "step_error_untrimmed_codes": round(IDEAL_STEP_CODES * (step_ratio - 1), 3),
        "dac_lsb_err_pct": round(100 * dac_lsb_err, 4),
        "v2_offset_mv": round(points["v2_zero_v"] * 1e3, 3),
        "v2_per_lsb_mv": round(per_lsb * 1e3, 3),
        "cmp_threshold_mv": round(cmp_threshold * 1e3, 3),
        "residual_shift_lsb": round(shift, 4),
        "residual_worst_lsb": round(worst, 4),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        waves.fail("SIGNOFF_DIR is not set; run this through the mismatch bench")
    vdd = waves.environment("SIGNOFF_VDD", "mismatch")
    vref = waves.environment("SIGNOFF_VREF", "mismatch")
    range_sel = int(round(waves.environment("SIGNOFF_RANGE_SEL", "mismatch")))
    waves.print_figures(lambda: analyse(directory, vdd, vref, range_sel))


if __name__ == "__main__":
    main()
