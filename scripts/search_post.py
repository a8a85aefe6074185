# ---------------------------------------------------------------------------
# search_post.py    residual, V2 per LSB and code of a search run
# ---------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

CODE_BITS = [f"code{bit}" for bit in range(13)]
DAC_BITS = [f"dac{bit}" for bit in range(8)]
VECTORS = ["clk", "valid", "half", "v2", "vg", "vrefp", "comp", "isens", "idac"] + CODE_BITS + DAC_BITS


def lsb(iref, range_sel):
    """DAC LSB: full scale / 256, full scale 500 nA per 100 nA of IREF on range 1, scaled by ten a range."""
    if range_sel not in (0, 1, 2):
        raise waves.WaveError(f"range_sel {range_sel} is not 0, 1 or 2")
    return iref * 5 * 10 ** (range_sel - 1) / 256


def analyse(columns, vdd, vref, iref, range_sel):
    time = columns["time"]
    half = vdd / 2
    unit = lsb(iref, range_sel)

    rises, period = waves.clock_period(time, columns["clk"], half)

    # End of the search
    # The half cell turns on at the falling edge that ends the search and
    # starts the conversion's reset period.
    ends = waves.crossings(time, columns["half"], half, 1)
    if not ends:
        raise waves.WaveError("the half cell never turned on, so the search did not end")
    end = ends[0]
    # The record may stop before the conversion ends; its code is then not printed.
    strobes = [edge for edge in waves.crossings(time, columns["valid"], half, 1) if edge > end]
    stop = strobes[0] if strobes else time[-1]
    if stop < end + 10 * period:
        raise waves.WaveError("the record ends less than ten periods after the search")

    # Residual during the reset period that follows the search
    settled = end + 0.75 * period
    residual = (waves.sample(time, columns["isens"], settled) - waves.sample(time, columns["idac"], settled)) / unit

    # V2 of one LSB at the last decision
    decision = max(edge for edge in rises if edge < end)
    trial = (waves.sample(time, columns["isens"], decision) - waves.sample(time, columns["idac"], decision)) / unit
    v2_step = waves.sample(time, columns["v2"], decision) - waves.sample(time, columns["vrefp"], decision)
    per_lsb = v2_step / trial if abs(trial) > 0.05 else float("nan")

    refer = waves.mean(time, columns["vrefp"], end, stop)
    figures = {
        "residual_lsb": round(residual, 4),
        "last_trial_lsb": round(trial, 4),
        "v2_last_decision_mv": round(v2_step * 1e3, 3),
        "v2_per_lsb_mv": round(per_lsb * 1e3, 3),
        "vg_peak_mv": round(waves.peak(time, columns["vg"], end + period, stop, refer) * 1e3, 3),
        "dac_code": waves.word(columns, DAC_BITS, time, end + 0.5 * period, half),
    }

    # Decisions against the sign of V2, search and conversion
    wrong, judged = waves.wrong_decisions(time, rises, period, columns["comp"], columns["v2"], columns["vrefp"],
                                          half)
    figures["decision_errors"] = wrong
    figures["decisions_judged"] = judged
    if strobes:
        figures["code"] = waves.word(columns, CODE_BITS, time, strobes[0] + period / 2, half)
    return figures


def main():
    parser = argparse.ArgumentParser(description="residual after the search")
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/search.dat)")
    arguments = parser.parse_args()
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "search.dat")
    vdd, vref, iref = (waves.environment(name, "search") for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IREF"))
    range_sel = waves.environment("SIGNOFF_RANGE_SEL", "search")
    waves.print_figures(lambda: analyse(waves.read_wrdata(data, ["time"] + VECTORS), vdd, vref, iref, round(range_sel)))


if __name__ == "__main__":
    main()
