#!/usr/bin/env python3
# linearity: codes of 32 photocurrents on the transistors

import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import CLOCK_PERIOD
from balpix.measure import formula_code, photocurrent_for_code
from balpix.modelfit import best_fit_inl
from balpix.pixel import FCLK, convert, counter_view, first_window, pixel_setup

TRIM_CODE = 16
TARGETS = np.linspace(16, 248, 32)
WORKERS = min(6, len(os.sched_getaffinity(0)))


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    counter = counter_view(corner)
    print(f"linearity at {corner.name}, trim code {TRIM_CODE}, {WORKERS} workers", flush=True)

    # Measure Vtrip, the dark curve and C_D
    setup = pixel_setup(corner, counter, TRIM_CODE, WORKERS)
    vtrip, c_d = setup["vtrip"], setup["c_d"]
    print(f"vtrip_mv = {vtrip * 1e3:.3f}")
    print(f"cd_ff = {c_d * 1e15:.3f}")

    # Convert each photocurrent as the second of two frames
    def run(target):
        photocurrent = photocurrent_for_code(target, setup["v_pd0"], vtrip, c_d, FCLK) - setup["dark"]
        frames = [first_window(target, setup["v_pd0"], vtrip),
                  math.ceil(target * 1.5 + 30) * CLOCK_PERIOD]
        return convert(corner, counter, f"target{target:.0f}", TRIM_CODE, photocurrent, frames,
                       vtrip, setup["dark_v"], setup["dark_i"])

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(run, TARGETS))

    # Report each run against its formula, then the fit
    formulas = [formula_code(run["v_pd0"], vtrip, c_d, FCLK, run["current"]) for run in runs]
    with open(corner.folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["photocurrent_na", "id_na", "vpd0_v", "code", "formula", "crossing_us",
                         "delay_ns"])
        for run, formula in zip(runs, formulas):
            writer.writerow([f"{run['photocurrent'] * 1e9:.4f}", f"{run['current'] * 1e9:.4f}",
                             f"{run['v_pd0']:.5f}", run["code"], f"{formula:.3f}",
                             f"{run['crossing'] * 1e6:.4f}", f"{run['delay'] * 1e9:.2f}"])
            print(f"  I_D {run['current'] * 1e9:8.4f} nA: code {run['code']:3d}, "
                  f"formula {formula:7.2f}, V_PD0 {run['v_pd0']:.4f} V", flush=True)
    inl, _ = best_fit_inl([run["code"] for run in runs], [run["current"] for run in runs])
    errors = [run["code"] - formula for run, formula in zip(runs, formulas)]
    print(f"inl_lsb = {inl:.4f}")
    print(f"error_max_lsb = {max(errors):.4f}")
    print(f"error_min_lsb = {min(errors):.4f}")
    print(f"codes_lowest = {min(run['code'] for run in runs)}")
    print(f"codes_highest = {max(run['code'] for run in runs)}")
    print(f"linearity took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        sys.exit(1)
