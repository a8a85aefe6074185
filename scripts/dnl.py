#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl.py    baseline DAC figures from the dac bench
# ---------------------------------------------------------------------------

import math
import os
import sys

CODES = 256
UNIT_PER_IREF_5U = 0.1953125      # 19.53125 nA per 100 nA of IREF
TOTAL_TOLERANCE = 1e-3            # spread of out + dump over the sweep
POINT_NAMES = ["iref_meas", "fs_5u"]


class BenchDataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise BenchDataError("%s is missing; the deck did not write it" % path)
    with open(path) as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError("%s: '%s' is not a number" % (where, text))
    if not math.isfinite(value):
        raise BenchDataError("%s: value %s is not finite" % (where, text))
    return value


def read_codes(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or "v-sweep" not in lines[0]:
        raise BenchDataError("%s: no 'v-sweep' header line" % path)
    out, dump = [], []
    for row, line in enumerate(lines[1:], start=1):
        fields = line.split()
        where = "%s line %d" % (path, row + 1)
        if len(fields) != 3:
            raise BenchDataError("%s: expected code, out and dump, got '%s'" % (where, line))
        code = number(fields[0], where)
        if abs(code - (row - 1)) > 1e-6:
            raise BenchDataError("%s: code %s where %d was expected" % (where, fields[0], row - 1))
        out.append(number(fields[1], where))
        dump.append(number(fields[2], where))
    if len(out) != CODES:
        raise BenchDataError("%s: %d codes, expected %d" % (path, len(out), CODES))
    return out, dump


def read_points(path, names=POINT_NAMES):
    points = {}
    for row, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BenchDataError("%s line %d: no 'name = value' in '%s'" % (path, row, line))
        points[name.strip()] = number(value.strip(), "%s line %d" % (path, row))
    missing = [name for name in names if name not in points]
    if missing:
        raise BenchDataError("%s: no value for %s" % (path, ", ".join(missing)))
    if points["iref_meas"] <= 0:
        raise BenchDataError("%s: IREF read as %g, not a positive current" % (path, points["iref_meas"]))
    return points


def check_log(path):
    # ngspice falls back to a transient operating point without an error.
    if os.path.isfile(path) and "Transient op started" in read_text(path):
        raise BenchDataError("%s: an operating point fell back to a transient op" % path)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def check_totals(out, dump):
    totals = [a + b for a, b in zip(out, dump)]
    middle = sorted(totals)[len(totals) // 2]
    if middle <= 0:
        raise BenchDataError("out + dump is %g, not a positive current" % middle)
    for code, total in enumerate(totals):
        if abs(total / middle - 1) > TOTAL_TOLERANCE:
            raise BenchDataError(
                "out + dump at code %d is %.4g, %.3f%% off the sweep's median; "
                "the operating point is suspect" % (code, total, 100 * (total / middle - 1)))


def dnl(out):
    lsb = (out[-1] - out[0]) / (len(out) - 1)
    if lsb <= 0:
        raise BenchDataError("full scale %.4g is not above code 0 (%.4g)" % (out[-1], out[0]))
    steps = [(out[k] - out[k - 1]) / lsb - 1 for k in range(1, len(out))]
    worst = max(range(len(steps)), key=lambda k: abs(steps[k]))
    return steps[worst], worst + 1


def figures(directory):
    check_log(os.path.join(directory, "run.log"))
    out, dump = read_codes(os.path.join(directory, "dac_codes.txt"))
    points = read_points(os.path.join(directory, "dac_points.txt"))
    check_totals(out, dump)

    worst, code = dnl(out)
    iref = points["iref_meas"]
    result = [("dnl_lsb", abs(worst)), ("dnl_signed_lsb", worst), ("dnl_code", code)]

    ideal_5u = 255.5 * UNIT_PER_IREF_5U * iref
    result.append(("fs_error_5u_pct", 100 * (points["fs_5u"] / ideal_5u - 1)))
    ideal_500n = 255 * UNIT_PER_IREF_5U / 10 * iref
    result.append(("fs_error_500n_pct", 100 * (out[-1] / ideal_500n - 1)))
    return result


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("dnl.py: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(directory)
    except BenchDataError as error:
        print("dnl.py: %s" % error, file=sys.stderr)
        return 1
    for name, value in values:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
