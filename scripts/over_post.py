# ---------------------------------------------------------------------------
# over_post.py    OVER flag and search result of an over-range run
# ---------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

CODE_BITS = [f"code{bit}" for bit in range(13)]
DAC_BITS = [f"dac{bit}" for bit in range(8)]
VECTORS = ["clk", "valid", "over", "v1", "v2", "vg", "vrefp", "comp"] + CODE_BITS + DAC_BITS
CONVERSION_PERIODS = 256


def analyse(columns, vdd):
    time = columns["time"]
    half = vdd / 2

    rises, period = waves.clock_period(time, columns["clk"], half)

    # First VALID strobe
    # A missing strobe means that the first conversion never ended, which is
    # the hang this bench exists to catch, so it fails rather than reading 0.
    strobes = waves.crossings(time, columns["valid"], half, 1)
    if not strobes:
        raise waves.WaveError("no VALID strobe in the record, so the first conversion did not end")
    strobe = strobes[0]
    at = strobe + period / 2
    if at > time[-1]:
        raise waves.WaveError(f"the record ends {time[-1]:.6g} s, before OVER can be read half a period after VALID")

    # Flags and words half a period after the strobe
    over = waves.sample(time, columns["over"], at)
    figures = {
        "over_flag": int(over > half),
        "dac_code": waves.word(columns, DAC_BITS, time, at, half),
        "code": waves.word(columns, CODE_BITS, time, at, half),
        "valid_strobes": len(strobes),
    }

    # Swings over the first conversion
    start = max(time[0], strobe - CONVERSION_PERIODS * period)
    refer = waves.mean(time, columns["vrefp"], start, strobe)
    figures["v1_peak_mv"] = round(waves.peak(time, columns["v1"], start, strobe, refer) * 1e3, 3)
    figures["vg_peak_mv"] = round(waves.peak(time, columns["vg"], start, strobe, refer) * 1e3, 3)

    # Decisions against the sign of V2, search and conversion
    wrong, judged = waves.wrong_decisions(time, rises, period, columns["comp"], columns["v2"], columns["vrefp"],
                                          half)
    figures["decision_errors"] = wrong
    figures["decisions_judged"] = judged
    return figures


def main():
    parser = argparse.ArgumentParser(description="OVER flag of an over-range run")
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/overrange.dat)")
    arguments = parser.parse_args()
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overrange.dat")
    vdd = waves.environment("SIGNOFF_VDD", "overrange")
    waves.print_figures(lambda: analyse(waves.read_wrdata(data, ["time"] + VECTORS), vdd))


if __name__ == "__main__":
    main()
