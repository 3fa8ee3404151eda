#!/usr/bin/env python3
# trim_steps: trip point at every trim code, without mismatch

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import trip_points
from balpix.sweeps import trim_steps

CODES = list(range(32))
GROUP = 8
WORKERS = min(4, len(os.sched_getaffinity(0)))


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    print(f"trim steps at {corner.name}, {WORKERS} workers", flush=True)

    # Sweep the codes in groups, one deck and one folder a group
    groups = [CODES[start:start + GROUP] for start in range(0, len(CODES), GROUP)]

    def sweep(group):
        folder = corner.folder / f"codes{group[0]}"
        folder.mkdir(exist_ok=True)
        write_spiceinit(folder)
        return trip_points(folder, "vtrip", corner.header, corner.netlist, corner.vdd, group)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(sweep, groups))
    trips = [trip for group_trips, _ in results for trip in group_trips]
    source = max(source for _, source in results)

    # Report each code, then the steps
    with open(corner.folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtrip_mv"])
        for code, trip in zip(CODES, trips):
            writer.writerow([code, f"{trip * 1e3:.4f}"])
            print(f"vtrip_code{code}_mv = {trip * 1e3:.4f}")
    steps = trim_steps(CODES, trips)
    print(f"step_smallest_mv = {steps['smallest'] * 1e3:.4f}")
    print(f"step_largest_mv = {steps['largest'] * 1e3:.4f}")
    print(f"steps_falling = {steps['falling']}")
    print(f"range_mv = {steps['range'] * 1e3:.4f}")
    print(f"source_current_na = {source * 1e9:.6f}")
    print(f"trim steps took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"trim steps failed: {error}", file=sys.stderr)
        sys.exit(1)
