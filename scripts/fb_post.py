#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fb_post.py    feedback DAC figures from the fb bench
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dnl import BenchDataError, check_log, read_points  # noqa: E402

FB_PER_IREF = {0: 0.0625, 1: 0.625, 2: 6.25}
POINT_NAMES = ["iref_meas"] + [
    "fb_%s%s_r%d" % (side, level, r) for r in FB_PER_IREF for side in ("up", "down")
    for level in ("", "_lo", "_hi")]


def compliance(points, r):
    # Worst move of either current with out 100 mV off VREF, signed.
    moves = []
    for side in ("up", "down"):
        centre = points["fb_%s_r%d" % (side, r)]
        if centre <= 0:
            raise BenchDataError("fb_%s_r%d is %g, not a positive current" % (side, r, centre))
        for level in ("lo", "hi"):
            moves.append(100 * (points["fb_%s_%s_r%d" % (side, level, r)] / centre - 1))
    return max(moves, key=abs)


def figures(directory):
    check_log(os.path.join(directory, "run.log"))
    points = read_points(os.path.join(directory, "fb_points.txt"), POINT_NAMES)
    iref = points["iref_meas"]

    result = []
    for r, ratio in FB_PER_IREF.items():
        mean = (points["fb_up_r%d" % r] + points["fb_down_r%d" % r]) / 2
        result.append(("fb_err_r%d_pct" % r, 100 * (mean / (ratio * iref) - 1)))
    for r in FB_PER_IREF:
        result.append(("fb_comp_r%d_pct" % r, compliance(points, r)))
    return result


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("fb_post.py: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(directory)
    except BenchDataError as error:
        print("fb_post.py: %s" % error, file=sys.stderr)
        return 1
    for name, value in values:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
