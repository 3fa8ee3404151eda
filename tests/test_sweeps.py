# Sweep measurement tests

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.sweeps import trim_steps


# Trim steps

def test_trim_steps_known_ladder():
    codes = np.arange(32)
    trips = 0.73 + 3e-3 * codes - 1e-5 * codes ** 2
    steps = trim_steps(codes, trips)
    print(f"ladder: steps {steps['smallest'] * 1e3:.3f} to {steps['largest'] * 1e3:.3f} mV")
    assert steps["largest"] == pytest.approx(3e-3 - 1e-5, rel=1e-9)
    assert steps["smallest"] == pytest.approx(3e-3 - 61e-5, rel=1e-9)
    assert steps["falling"] == 0
    assert steps["range"] == pytest.approx(trips[-1] - trips[0], rel=1e-12)


def test_trim_steps_counts_a_falling_step_wherever_it_lies():
    codes = np.arange(6)
    for where in (1, 4):
        trips = 0.7 + 2e-3 * codes
        trips[where] -= 5e-3
        steps = trim_steps(codes, trips)
        assert steps["falling"] == 1
        assert steps["smallest"] == pytest.approx(-3e-3, rel=1e-9)
        assert steps["largest"] == pytest.approx(7e-3, rel=1e-9)


def test_trim_steps_refuses_gaps_and_bad_values():
    with pytest.raises(MeasurementError):
        trim_steps([0, 1, 3], [0.7, 0.71, 0.72])
    with pytest.raises(MeasurementError):
        trim_steps([0, 1, 2], [0.7, np.nan, 0.72])
    with pytest.raises(MeasurementError):
        trim_steps([0, 1, 2], [0.7, 0.71])
    with pytest.raises(MeasurementError):
        trim_steps([0], [0.7])

