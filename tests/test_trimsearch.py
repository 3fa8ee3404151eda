# Trim search tests

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.trimsearch import find_trim_code

TARGET = 0.987

# Steps shrink with code because the stage-1 gm grows with its bias current
STEPS = 4.5e-3 / np.sqrt(1 + np.arange(31) / 8)
RAMP = np.concatenate([[0.0], np.cumsum(STEPS)])

# Code 26 sits 0.93 mV above the target and code 25 sits 1.28 mV below it
KNOWN_CODES = {17e-3: 10, -23e-3: 26}


class Pixel:
    def __init__(self, offset):
        self.offset = offset
        self.calls = 0

    def trip(self, code):
        return TARGET + self.offset + RAMP[code] - RAMP[16]

    def __call__(self, code):
        self.calls += 1
        return self.trip(code)


def nearest(pixel):
    return int(np.argmin([abs(pixel.trip(code) - TARGET) for code in range(32)]))


def search(offset):
    pixel = Pixel(offset)
    result = find_trim_code(pixel, TARGET)
    assert result.measurements == pixel.calls == len(result.trips)
    assert result.trip == pixel.trip(result.code)
    return result


@pytest.mark.parametrize("offsets", [(17e-3, -23e-3), (-23e-3, 17e-3)])
def test_known_offsets_in_both_orders(offsets):
    for offset in offsets:
        result = search(offset)
        error = result.trip - TARGET
        print(f"offset {offset * 1e3:+.0f} mV: code {result.code} after {result.measurements} "
              f"sweeps, residual {error * 1e3:+.2f} mV")
        assert result.code == KNOWN_CODES[offset] == nearest(Pixel(offset))
        assert not result.clamped and result.measurements <= 7
        assert abs(error) <= STEPS[max(result.code - 1, 0)] / 2


def test_nearest_not_last_below():
    # Put the target 70 % of the way from code 9 to code 10
    offset = -(RAMP[9] + 0.7 * STEPS[9] - RAMP[16])
    result = search(offset)
    print(f"target 70 % above code 9: code {result.code}")
    assert result.code == 10

    offset = -(RAMP[9] + 0.3 * STEPS[9] - RAMP[16])
    assert search(offset).code == 9


def test_offsets_across_the_range():
    offsets = np.arange(-45e-3, 65e-3, 0.37e-3)
    codes = []
    for offset in offsets:
        result = search(offset)
        assert result.code == nearest(Pixel(offset)), f"offset {offset * 1e3:.2f} mV"
        assert result.measurements <= 7
        codes.append(result.code)
    print(f"{len(offsets)} offsets from {offsets[0] * 1e3:+.0f} to {offsets[-1] * 1e3:+.0f} mV "
          f"give codes {min(codes)} to {max(codes)}")
    assert {0, 1, 30, 31} <= set(codes)


def test_target_outside_range():
    low = search(RAMP[16] + 5e-3)
    high = search(RAMP[16] - RAMP[31] - 5e-3)
    print(f"out of range: codes {low.code} and {high.code}, clamped {low.clamped} and {high.clamped}")
    assert (low.code, low.clamped) == (0, True)
    assert (high.code, high.clamped) == (31, True)
    edge = search(RAMP[16] - 1e-6)
    assert (edge.code, edge.clamped) == (0, False)


@pytest.mark.parametrize("missing", [None, float("nan"), "failed"])
def test_missing_trip_point(missing):
    print(f"measure returns {missing!r} at code 23")
    pixel = Pixel(-10e-3)

    def measure(code):
        return missing if code == 23 else pixel(code)

    with pytest.raises(MeasurementError, match="code 23"):
        find_trim_code(measure, TARGET)


def test_missing_target():
    print("target is NaN")
    with pytest.raises(MeasurementError, match="target"):
        find_trim_code(Pixel(0.0), float("nan"))


def test_non_monotonic_trip_point():
    print("trip point at code 15 below code 0")
    pixel = Pixel(0.0)

    def measure(code):
        return pixel(code) - (0.1 if code == 15 else 0.0)

    with pytest.raises(MeasurementError, match="undecided"):
        find_trim_code(measure, TARGET)
