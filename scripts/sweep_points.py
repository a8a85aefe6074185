# ---------------------------------------------------------------------------
# sweep_points.py    sensor values of the search sweep
# ---------------------------------------------------------------------------
# The 1 MOhm sensor moved over 2 DAC LSB (500 nA range) in 32 steps, centred
# on its baseline, printed as one comma-separated list for signoff sim --at.

VOLTS, LSB, CENTRE, STEPS = 0.4, 500e-9 / 256, 1e6, 32


def points():
    base = VOLTS / CENTRE
    currents = [base + LSB * (-1 + 2 * step / (STEPS - 1)) for step in range(STEPS)]
    return [VOLTS / current for current in currents]


if __name__ == "__main__":
    print(",".join(f"{value:.6g}" for value in points()))
