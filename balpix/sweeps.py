# Measurements of the longer sweeps

import numpy as np

from balpix.errors import MeasurementError


def trim_steps(codes, trips):
    """Smallest and largest step (V) between neighbouring trim codes, and the count of falling steps.

    codes must be consecutive integers and trips the trip point (V) of each.
    """
    codes = np.asarray(codes, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or trips.shape != codes.shape:
        raise MeasurementError(f"need two or more codes with one trip point each, got "
                               f"shapes {codes.shape} and {trips.shape}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(trips))):
        raise MeasurementError("code or trip point is NaN or infinite")
    if not np.all(np.diff(codes) == 1):
        raise MeasurementError(f"codes {codes.astype(int).tolist()} are not consecutive")
    steps = np.diff(trips)
    return {"smallest": float(steps.min()), "largest": float(steps.max()),
            "falling": int(np.sum(steps <= 0)), "range": float(trips[-1] - trips[0])}

