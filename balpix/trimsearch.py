# Trim code search

import math
from dataclasses import dataclass, field

from balpix.errors import MeasurementError

LOWEST_CODE = 0
HIGHEST_CODE = 31


@dataclass
class TrimResult:
    code: int
    trip: float
    measurements: int
    clamped: bool
    trips: dict = field(default_factory=dict)


def find_trim_code(measure, target, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    """Trim code whose trip point (V) lies nearest the target (V).

    measure(code) returns the trip point in volts, which must rise with the
    code. A target outside the trimmed range gives the end code with
    clamped set. trips holds every measured code and its trip point.
    """
    if not math.isfinite(target):
        raise MeasurementError(f"target trip point is {target}")
    trips = {}

    def probe(code):
        if code not in trips:
            value = measure(code)
            try:
                trip = float(value)
            except (TypeError, ValueError):
                trip = math.nan
            if not math.isfinite(trip):
                raise MeasurementError(f"no trip point for trim code {code} (got {value!r})")
            trips[code] = trip
            _check_monotonic(trips)
        return trips[code]

    def result(code, clamped):
        return TrimResult(code, trips[code], len(trips), clamped, dict(sorted(trips.items())))

    # Clamp a target outside the range
    if target < probe(lowest):
        return result(lowest, True)
    if target >= probe(highest):
        return result(highest, target > trips[highest])

    # Bisect with trip(low) <= target < trip(high)
    low, high = lowest, highest
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle) <= target:
            low = middle
        else:
            high = middle

    # Pick the nearer neighbour
    if target - trips[low] <= trips[high] - target:
        return result(low, False)
    return result(high, False)


def _check_monotonic(trips):
    codes = sorted(trips)
    for below, above in zip(codes, codes[1:]):
        if trips[above] < trips[below]:
            raise MeasurementError(
                f"trip point falls from code {below} ({trips[below] * 1e3:.2f} mV) "
                f"to code {above} ({trips[above] * 1e3:.2f} mV), so the nearest code is undecided")
