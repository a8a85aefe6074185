# ---------------------------------------------------------------------------
# channel_post.py    step, power, swings and loop timing of a channel run
# ---------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

CODE_BITS = [f"code{bit}" for bit in range(13)]
VECTORS = ["clk", "valid", "v1", "v2", "vg", "vrefp", "comp", "fbup", "fben",
           "ivdd", "ivref", "ivdump", "viref", "isens"] + CODE_BITS


# ---------------------------------------------------------------------------
# Ideal step
# ---------------------------------------------------------------------------
# The sensor sees 2/3 VREF, and one feedback current moves the code by 4096.
# Ifb is 0.625 IREF on range 1 and scales by ten a range.

def feedback_current(iref, range_sel):
    if range_sel not in (0, 1, 2):
        raise waves.WaveError(f"range_sel {range_sel} is not 0, 1 or 2")
    return 0.625 * iref * 10 ** (range_sel - 1)


def ideal_step(vref, iref, rsensor, fall, range_sel):
    volts = vref * 2 / 3
    current = volts / (rsensor * (1 - fall)) - volts / rsensor
    return 4096 * current / feedback_current(iref, range_sel)


def analyse(columns, vdd, vref, iref, rsensor, fall, range_sel):
    time = columns["time"]
    half = vdd / 2

    # Clock and conversions
    rises, period = waves.clock_period(time, columns["clk"], half)
    strobes = waves.crossings(time, columns["valid"], half, 1)
    if len(strobes) < 2:
        raise waves.WaveError(f"VALID rose {len(strobes)} times, two conversions are needed")
    end_a, end_b = strobes[0], strobes[1]
    if abs((end_b - end_a) / period - 257) > 0.5:
        raise waves.WaveError(f"conversions are {(end_b - end_a) / period:.2f} periods apart, not 257")
    code_a = waves.word(columns, CODE_BITS, time, end_a + period / 2, half)
    code_b = waves.word(columns, CODE_BITS, time, end_b + period / 2, half)
    ideal = ideal_step(vref, iref, rsensor, fall, range_sel)
    step = code_b - code_a

    # Power over conversion B, less the sensor's share
    def supply(name):
        return abs(waves.mean(time, columns[name], end_a, end_b))

    sensor = supply("isens")
    delivered = (supply("ivdd") * vdd + supply("ivref") * vref + supply("ivdump") * vref
                 + iref * waves.mean(time, columns["viref"], end_a, end_b))
    power = delivered - vdd * sensor

    # Swings over both conversions
    start = end_a - 257 * period
    refer = waves.mean(time, columns["vrefp"], start, end_b)
    swings = {name: waves.peak(time, columns[name], start, end_b, refer) for name in ("v1", "v2", "vg")}

    # Feedback timing
    # Each decision latched at a rising edge must drive fb_up over the period
    # that starts half a period later.
    errors, delays = 0, []
    for edge in rises:
        if not start + period < edge < end_b - period:
            continue
        if waves.sample(time, columns["fben"], edge + period) < half:
            continue
        decided = waves.sample(time, columns["comp"], edge + 0.25 * period) > half
        applied = waves.sample(time, columns["fbup"], edge + period) > half
        errors += decided != applied
    for change in (waves.crossings(time, columns["fbup"], half, 1) + waves.crossings(time, columns["fbup"], half, -1)):
        if start < change < end_b:
            before = [edge for edge in rises if edge < change]
            if before:
                delays.append(change - before[-1])
    if not delays:
        raise waves.WaveError("fb_up never changed during the conversions")
    errors += sum(not 0.45 * period < delay < 0.6 * period for delay in delays)

    # Decisions against the sign of V2
    decided = [edge for edge in rises if start < edge < end_b]
    wrong, judged = waves.wrong_decisions(time, decided, period, columns["comp"], columns["v2"], columns["vrefp"],
                                          half)

    return {
        "code_a": code_a, "code_b": code_b, "step_codes": step, "ideal_step_codes": round(ideal, 3),
        "step_error_codes": round(step - ideal, 3),
        "power_uw": round(power * 1e6, 4), "sensor_na": round(sensor * 1e9, 4),
        "v1_peak_mv": round(swings["v1"] * 1e3, 2), "v2_peak_mv": round(swings["v2"] * 1e3, 2),
        "vg_peak_mv": round(swings["vg"] * 1e3, 3),
        "fb_follow_errors": errors,
        "decision_errors": wrong, "decisions_judged": judged,
        "fb_delay_min_us": round(min(delays) * 1e6, 3), "fb_delay_max_us": round(max(delays) * 1e6, 3),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/channel.dat)")
    parser.add_argument("--rsensor", type=float, default=None, help="sensor before the fall (default: $SIGNOFF_RSENSOR)")
    parser.add_argument("--range-sel", type=float, default=1,
                        help="range before $SIGNOFF_RANGE_SEL, which wins when set (default: 1)")
    parser.add_argument("--fall", type=float, required=True, help="relative fall of the sensor, 0.01 for 1 %%")
    arguments = parser.parse_args()
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.dat")
    vdd, vref, iref = (waves.environment(name, "channel") for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IREF"))
    rsensor = waves.environment("SIGNOFF_RSENSOR", "channel") if "SIGNOFF_RSENSOR" in os.environ else arguments.rsensor
    if rsensor is None:
        waves.fail("no sensor value: give --rsensor or set SIGNOFF_RSENSOR")
    range_sel = waves.environment("SIGNOFF_RANGE_SEL", "channel") if "SIGNOFF_RANGE_SEL" in os.environ \
        else arguments.range_sel
    if range_sel != round(range_sel):
        waves.fail(f"range_sel {range_sel} is not a whole number")
    waves.print_figures(lambda: analyse(waves.read_wrdata(data, ["time"] + VECTORS), vdd, vref, iref, rsensor,
                                        arguments.fall, round(range_sel)))


if __name__ == "__main__":
    main()
