# ---------------------------------------------------------------------------
# waves.py    waveform reading and edge measurements
# ---------------------------------------------------------------------------

import math
import os
import sys


class WaveError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def print_figures(analysis):
    """Print each figure that analysis() returns as 'name = value'; a WaveError fails."""
    try:
        figures = analysis()
    except WaveError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}")


def environment(name, bench):
    """A number that the bench passes in the environment; a missing or garbled one fails."""
    value = os.environ.get(name)
    if value is None:
        fail(f"{name} is not set; run this through the {bench} bench")
    try:
        return float(value)
    except ValueError:
        fail(f"{name} = {value!r} is not a number")


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------
# ngspice writes them with wr_singlescale and wr_vecnames set: one header line
# of vector names, then one row of numbers a time point.

def read_wrdata(path, needed):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise WaveError(f"{path} is empty")
            rows = []
            for number, line in enumerate(handle, start=2):
                words = line.split()
                if not words:
                    continue
                if len(words) != len(header):
                    raise WaveError(f"{path} line {number} has {len(words)} columns, the header {len(header)}")
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise WaveError(f"{path} line {number} is not numeric") from None
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    names = [name.lower() for name in header]
    missing = [name for name in needed if name.lower() not in names]
    if missing:
        raise WaveError(f"{path} lacks the vectors {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns[names[0]]
    # ngspice can write two rows at one breakpoint, so equal times are kept.
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


# ---------------------------------------------------------------------------
# Edges and samples
# ---------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise WaveError("direction is +1 or -1")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * after and before != after:
            share = -before / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    """Linear interpolation of values at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"sample time {at:.6g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def mean(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    points = [(start, sample(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak(time, values, start, stop, centre):
    """Largest |value - centre| over [start, stop]."""
    inside = [abs(value - centre) for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise WaveError(f"no time point inside {start:.6g} to {stop:.6g} s")
    return max(inside)


def clock_period(time, clock, level):
    """Rising edges of the clock and the median period between them."""
    rises = crossings(time, clock, level, 1)
    if len(rises) < 3:
        raise WaveError("fewer than three clock edges")
    gaps = sorted(later - earlier for earlier, later in zip(rises, rises[1:]))
    return rises, gaps[len(gaps) // 2]


def word(columns, bits, time, at, threshold):
    """Unsigned integer read from bit vectors (least significant first) at one time."""
    value = 0
    for weight, name in enumerate(bits):
        level = sample(time, columns[name], at)
        if math.isnan(level):
            raise WaveError(f"{name} is not a number at {at:.6g} s")
        value |= (level > threshold) << weight
    return value


# ---------------------------------------------------------------------------
# Comparator decisions
# ---------------------------------------------------------------------------
# The comparator's output is high when VREF lies above V2. A decision is read
# a quarter period after its rising edge and judged against V2 at the edge.
# Inputs nearer VREF than the margin are left to the comparator's own bench.

DECISION_MARGIN = 2e-3


def wrong_decisions(time, edges, period, comp, v2, vref, half, margin=DECISION_MARGIN):
    """Decisions whose sign disagrees with V2 - VREF, and the number judged."""
    wrong = judged = 0
    for edge in edges:
        if edge + 0.25 * period > time[-1]:
            break
        difference = sample(time, v2, edge) - sample(time, vref, edge)
        if abs(difference) < margin:
            continue
        judged += 1
        wrong += (sample(time, comp, edge + 0.25 * period) > half) != (difference < 0)
    return wrong, judged
