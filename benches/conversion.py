#!/usr/bin/env python3
# conversion: whole-pixel codes against (V_PD0 - Vtrip) C_D fclk / I_D

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import CLOCK_PERIOD, trip_points
from balpix.measure import error_lsb, error_parts, formula_code, photocurrent_for_code
from balpix.pixel import FCLK, convert, counter_view, dark_curve, first_window, measure_cd

TARGET_CODES = (24, 128, 232)
TRIM_CODES = (0, 31)
WORKERS = min(6, len(os.sched_getaffinity(0)))


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    counter = counter_view(corner)
    vdd = corner.vdd
    print(f"conversion at {corner.name}, {WORKERS} workers", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:

        # Measure Vtrip at both ends of the trim range, and the dark current of pd
        trip_run = pool.submit(trip_points, corner.folder, "vtrip", corner.header, corner.netlist,
                               vdd, TRIM_CODES)
        dark_v, dark_i = pool.submit(dark_curve, corner).result()
        trips, source = trip_run.result()
        for trim_code, vtrip in zip(TRIM_CODES, trips):
            print(f"vtrip_code{trim_code}_mv = {vtrip * 1e3:.3f}")
        print(f"vtrip_source_current_na = {source * 1e9:.6f}")
        print(f"dark_current_pa = {np.interp(1.5, dark_v, dark_i) * 1e12:.3f}")

        # Measure C_D on pd under the test current, one frame a trim code
        readings = list(pool.map(lambda pair: measure_cd(corner, counter, *pair, dark_v, dark_i),
                                 zip(TRIM_CODES, trips)))
        for trim_code, (_, c_d, _) in zip(TRIM_CODES, readings):
            print(f"cd_trim{trim_code}_ff = {c_d * 1e15:.3f}")

        # Convert three photocurrents a trim code, each the second of two frames
        runs = {}
        for trim_code, vtrip, (v_pd0, c_d, dark) in zip(TRIM_CODES, trips, readings):
            for target in TARGET_CODES:
                name = f"code{target}_trim{trim_code}"
                photocurrent = photocurrent_for_code(target, v_pd0, vtrip, c_d, FCLK) - dark
                frames = [first_window(target, v_pd0, vtrip),
                          math.ceil(target * 1.5 + 30) * CLOCK_PERIOD]
                runs[name] = pool.submit(convert, corner, counter, name, trim_code, photocurrent,
                                         frames, vtrip, dark_v, dark_i)
        results = {name: run.result() for name, run in runs.items()}

    # Report each run, with its error split into rounding, delay and reading
    worst, worst_photo = 0.0, 0.0
    for trim_code, vtrip, (_, c_d, _) in zip(TRIM_CODES, trips, readings):
        chosen = [results[f"code{target}_trim{trim_code}"] for target in TARGET_CODES]
        for target, run in zip(TARGET_CODES, chosen):
            name = f"code{target}_trim{trim_code}"
            formula = formula_code(run["v_pd0"], vtrip, c_d, FCLK, run["current"])
            print(f"  {name}: code {run['code']}, formula {formula:.2f}", flush=True)
            print(f"{name}_code = {run['code']}")
            print(f"{name}_formula = {formula:.3f}")
            rounding, delay, reading = error_parts(run["code"], formula, run["crossing"],
                                                   run["delay"], FCLK)
            print(f"{name}_rounding_lsb = {rounding:.3f}")
            print(f"{name}_delay_lsb = {delay:.3f}")
            print(f"{name}_reading_lsb = {reading:.3f}")
            print(f"{name}_vpd0_v = {run['v_pd0']:.5f}")
            print(f"{name}_id_na = {run['current'] * 1e9:.4f}")
            print(f"{name}_photocurrent_na = {run['photocurrent'] * 1e9:.4f}")
            print(f"{name}_delay_ns = {run['delay'] * 1e9:.2f}")
            print(f"{name}_stop_in_reset_v = {run['stop_reset']:.4f}")
            print(f"{name}_stop_after_done_v = {run['stop_done']:.4f}")
            print(f"{name}_bias_recovery_ns = {run['recovery'] * 1e9:.1f}")

        # Worst error, each run against its own V_PD0
        codes = [run["code"] for run in chosen]
        levels = [run["v_pd0"] for run in chosen]
        worst = max(worst, error_lsb(codes, levels, [run["current"] for run in chosen], vtrip,
                                     c_d, FCLK))
        worst_photo = max(worst_photo, error_lsb(codes, levels,
                                                 [run["photocurrent"] for run in chosen], vtrip,
                                                 c_d, FCLK))

    print(f"error_photocurrent_lsb = {worst_photo:.4f}")
    print(f"error_lsb = {worst:.4f}")
    print(f"conversion took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        sys.exit(1)
