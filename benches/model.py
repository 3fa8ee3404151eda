#!/usr/bin/env python3
# model: real-number pixel against the transistors at the run's corner

import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import CLOCK_PERIOD, ROOT, trip_points
from balpix.measure import binary_code, crossing_time, mean_along, trip_delay, value_at
from balpix.modelfit import (ModelFigures, best_fit_inl, fit_delay, fit_leakage, fit_reset,
                             mean_leakage, photocurrent_for_code, photocurrents_for_codes,
                             run_model)
from balpix.pixel import (FCLK, TEST_CURRENT, counter_view, dark_curve, first_window, reset_level,
                          simulate, single_frame)

MODEL = ROOT / "build/model/Vmodel_run"
WORKERS = min(6, len(os.sched_getaffinity(0)))

# An untrimmed pixel sits at the middle of the trim range
TRIM_CODE = 16
MID_CODE = 128
LOWEST_CODE, HIGHEST_CODE, INL_POINTS = 16, 250, 32
RESET_CURRENTS = np.geomspace(2e-9, 80e-9, 8)
DELAY_CODES = (16, 80, 250)

# Single frames end once pd is 0.1 V below Vtrip, so their window only needs to be long enough
SINGLE_WINDOW = 400 * CLOCK_PERIOD


def transistor_frame(corner, counter, photocurrent, v_pd0, vtrip, dark_v, dark_i):
    """Code, V_PD0, I_D and timing of the second of two frames on the whole pixel."""
    frames = [first_window(MID_CODE, v_pd0, vtrip), math.ceil(MID_CODE * 1.5 + 30) * CLOCK_PERIOD]
    waves, openings = simulate(corner, counter, "transistors", TRIM_CODE, photocurrent, frames,
                               vtrip - 0.1)
    t, pd, opened = waves["x"], waves["pd"], openings[-1]
    read_at = opened + 2e-9
    tripped = crossing_time(t, pd, vtrip, "falling", read_at)
    delay = trip_delay(t, pd, waves["stop"], vtrip, corner.vddd, after=read_at)
    return {
        "code": binary_code([waves[f"q{bit}"][-1] for bit in range(8)], corner.vddd),
        "analog": (tripped - opened + delay) * FCLK,
        "v_pd0": value_at(t, pd, read_at),
        "current": photocurrent + mean_along(t, pd, dark_v, dark_i, read_at, tripped),
        "delay": delay,
    }


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    counter = counter_view(corner)
    if not MODEL.is_file():
        raise MeasurementError(f"missing {MODEL}; run make model")
    print(f"model at {corner.name}, {WORKERS} workers", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:

        # Start the block runs: trip point, dark current and soft reset
        trip_run = pool.submit(trip_points, corner.folder, "vtrip", corner.header, corner.netlist,
                               corner.vdd, [TRIM_CODE])
        dark_run = pool.submit(dark_curve, corner)
        reset_runs = [pool.submit(reset_level, corner, f"reset{index}", TRIM_CODE, current)
                      for index, current in enumerate(RESET_CURRENTS)]
        (vtrip,), source = trip_run.result()
        dark_v, dark_i = dark_run.result()

        # Measure C_D under the test current
        charge_run = pool.submit(single_frame, corner, counter, "charge", TRIM_CODE, TEST_CURRENT,
                                 SINGLE_WINDOW, vtrip, dark_v, dark_i)
        levels = np.array([run.result() for run in reset_runs])
        charge = charge_run.result()
        c_d = charge["c_d"]

        # Fit the reset curve and the leakage over the discharge
        reset, reset_residual = fit_reset(RESET_CURRENTS, levels)
        leak, leak_error = fit_leakage(dark_v, dark_i, vtrip - 0.05, levels.max() + 0.05)

        # Convert mid-scale on transistors while the delay runs go
        mid_current = photocurrent_for_code(MID_CODE, reset, leak, vtrip, c_d, FCLK)
        mid_run = pool.submit(transistor_frame, corner, counter, mid_current, charge["v_pd0"],
                              vtrip, dark_v, dark_i)
        delay_currents = [photocurrent_for_code(code, reset, leak, vtrip, c_d, FCLK)
                          for code in DELAY_CODES]
        delay_runs = [pool.submit(single_frame, corner, counter, f"delay{code}", TRIM_CODE, current,
                                  SINGLE_WINDOW, vtrip, dark_v, dark_i)
                      for code, current in zip(DELAY_CODES, delay_currents)]
        delays = [run.result() for run in delay_runs]
        transistors = mid_run.result()

    # Fit the delay against pd's slope at the trip
    currents = np.array([TEST_CURRENT, *delay_currents])
    frames = [charge, *delays]
    slopes = (currents + np.interp(vtrip, dark_v, dark_i)) / c_d
    (delay_fixed, delay_scale, delay_power), delay_residual = fit_delay(
        slopes, [frame["delay"] for frame in frames])
    figures = ModelFigures(*reset, *leak, vtrip, c_d, delay_fixed, delay_scale, delay_power)

    # Run the model at mid-scale and over the INL photocurrents
    inl_currents = photocurrents_for_codes(LOWEST_CODE, HIGHEST_CODE, INL_POINTS, reset, leak,
                                           vtrip, c_d, FCLK)
    model = run_model(MODEL, figures, [mid_current, *inl_currents], corner.folder)
    mid, sweep = model[0], model[1:]

    # Take I_D as the photocurrent plus the mean leakage along each discharge. A frame that
    # never trips has saturated at 255, and its code counts against the INL as it stands.
    sweep_id = np.array([frame["photocurrent"] + mean_leakage(frame["photocurrent"], frame["v_pd0"],
                                                                vtrip, *leak) for frame in sweep])
    tripped = np.array([frame["tripped"] for frame in sweep])
    inl, residuals = best_fit_inl([frame["code"] for frame in sweep], sweep_id)
    inl_analog, _ = best_fit_inl([frame["analog"] for frame in sweep if frame["tripped"]],
                                 sweep_id[tripped])

    # Report the block figures
    print(f"vtrip_mv = {vtrip * 1e3:.3f}")
    print(f"vtrip_source_current_na = {source * 1e9:.6f}")
    for index, (current, level) in enumerate(zip(RESET_CURRENTS, levels)):
        print(f"reset{index}_photocurrent_na = {current * 1e9:.4f}")
        print(f"reset{index}_vpd0_v = {level:.5f}")
    print(f"reset_level_v = {figures.reset_level:.5f}")
    print(f"reset_slope_mv = {figures.reset_slope * 1e3:.4f}")
    print(f"reset_current_na = {figures.reset_current * 1e9:.4f}")
    print(f"reset_fit_residual_mv = {reset_residual * 1e3:.4f}")
    print(f"leak_current_pa = {figures.leak_current * 1e12:.4f}")
    print(f"leak_voltage_v = {figures.leak_voltage:.5f}")
    print(f"leak_fit_error_pct = {leak_error * 100:.3f}")
    print(f"cd_ff = {c_d * 1e15:.4f}")
    for name, current, frame, slope in zip(["charge", *(f"delay{code}" for code in DELAY_CODES)],
                                           currents, frames, slopes):
        print(f"{name}_photocurrent_na = {current * 1e9:.4f}")
        print(f"{name}_slope_v_per_us = {slope / 1e6:.5f}")
        print(f"{name}_delay_ns = {frame['delay'] * 1e9:.3f}")
        print(f"{name}_cd_ff = {frame['c_d'] * 1e15:.4f}")
    print(f"delay_fixed_ns = {delay_fixed * 1e9:.4f}")
    print(f"delay_scale_ns = {delay_scale * 1e9:.4f}")
    print(f"delay_power = {delay_power:.4f}")
    print(f"delay_fit_residual_ns = {delay_residual * 1e9:.4f}")

    # Report mid-scale, model against transistors
    print(f"mid_photocurrent_na = {mid_current * 1e9:.5f}")
    print(f"transistor_code = {transistors['code']}")
    print(f"transistor_analog = {transistors['analog']:.4f}")
    print(f"transistor_vpd0_v = {transistors['v_pd0']:.5f}")
    print(f"transistor_id_na = {transistors['current'] * 1e9:.5f}")
    print(f"transistor_delay_ns = {transistors['delay'] * 1e9:.3f}")
    print(f"model_code = {mid['code']}")
    print(f"model_tripped = {int(mid['tripped'])}")
    print(f"model_analog = {mid['analog']:.4f}")
    print(f"model_vpd0_v = {mid['v_pd0']:.5f}")
    print(f"mid_code_error_lsb = {abs(mid['code'] - transistors['code'])}")

    # Report the INL sweep, each frame in results.csv
    with open(corner.folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["photocurrent_na", "id_na", "vpd0_v", "code", "analog"])
        for frame, current in zip(sweep, sweep_id):
            writer.writerow([f"{frame['photocurrent'] * 1e9:.4f}", f"{current * 1e9:.4f}",
                             f"{frame['v_pd0']:.5f}", frame["code"], f"{frame['analog']:.4f}"])
    print(f"inl_lowest_code = {sweep[-1]['code']}")
    print(f"inl_highest_code = {sweep[0]['code']}")
    worst = sweep[int(np.argmax(np.abs(residuals)))]
    print(f"inl_worst_photocurrent_na = {worst['photocurrent'] * 1e9:.4f}")
    print(f"inl_untripped_frames = {int(np.sum(~tripped))}")
    print(f"inl_analog_lsb = {inl_analog:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"model took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, RuntimeError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
