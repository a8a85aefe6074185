# ---------------------------------------------------------------------------
# test_sweep_points.py    tests of the search sweep's sensor values
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep_points  # noqa: E402


def test_thirty_two_points_span_two_lsb_in_current():
    values = sweep_points.points()
    currents = [0.4 / value for value in values]
    assert len(values) == 32
    assert max(currents) - min(currents) == pytest.approx(2 * 500e-9 / 256, rel=1e-9)
    assert (max(currents) + min(currents)) / 2 == pytest.approx(0.4e-6, rel=1e-9)


def test_resistance_falls_as_current_rises():
    values = sweep_points.points()
    assert all(later < earlier for earlier, later in zip(values, values[1:]))
