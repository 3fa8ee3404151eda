#!/usr/bin/env python3
# column: 64 pixels on one pair of bias lines

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from balpix import MeasurementError
from balpix.bench import corner_from_environment, run_ngspice, write_spiceinit
from balpix.column import (IDLE_DELAY, IDLE_PERIODS, MAX_STEPS, PIXELS, RESET_LENGTH, Drawn,
                           LoadGroup, column_deck, column_probes, column_trip_deck,
                           counter_copies, excursion, held_offset, idle_window, light_off_time,
                           merge_parallel, pixel_copies, settle_time, trip_level, window_mean, worst)
from balpix.decks import CLOCK_PERIOD
from balpix.measure import (binary_code, crossing_time, formula_code, mean_along,
                            photocurrent_for_code, trip_point, value_at)
from balpix.pixel import FCLK, TEST_CURRENT, dark_curve, read_discharge
from balpix.spicedata import read_figures, read_wrdata

WORKERS = min(3, len(os.sched_getaffinity(0)))

# Drawn pixels at the far end: name, place from the foot, trim code, target code.
# The highlight takes HIGHLIGHT_CURRENT in place of a code.
DRAWN = [("low", 62, 31, 15), ("dim", 63, 0, 232), ("highlight", 64, 16, None)]
HIGHLIGHT_CURRENT = 1e-6

# The other 61 pixels in four groups, each at its centre, and the times after
# the opening at which they trip in a bright scene
GROUPS = [(15, 8), (15, 23), (15, 38), (16, 54)]
BRIGHT_TRIPS = (1.2e-6, 1.6e-6, 2.4e-6, 4.0e-6)

SETTLE_BAND = 0.5e-3
DIM_CODE = 232
FIRST_WINDOW = math.ceil(DIM_CODE * 1.08 + 10) * CLOCK_PERIOD
LAST_WINDOW = FIRST_WINDOW + math.ceil(IDLE_DELAY / CLOCK_PERIOD + IDLE_PERIODS + 2) * CLOCK_PERIOD


def folder_for(corner, name):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    return folder


def trip_run(corner, header):
    """Settled lines and held nodes in the sampling state, and each drawn pixel's trip point."""
    pixels = [Drawn(name, place, trim, []) for name, place, trim, _ in DRAWN]
    groups = [LoadGroup(count, place, []) for count, place in GROUPS]
    folder = folder_for(corner, "trips")
    run_ngspice(folder, "trips", column_trip_deck(corner, header, pixels, groups))
    names = [f"settled_{name}_{part}" for name, *_ in DRAWN for part in ("vbp", "vcp", "drop")]
    settled = read_figures(folder / "trips.log", names)

    trips, source = {}, 0.0
    for name, *_ in DRAWN:
        sweep = read_wrdata(folder / f"trip_{name}.txt", ["out", "done", "source"])
        if max(sweep["done"]) > corner.vdd / 2:
            raise MeasurementError(f"latch of {name} set during its trip sweep")
        trips[name] = trip_point(sweep["x"], sweep["out"], corner.vdd, direction="rising")
        source = max(source, abs(value_at(sweep["x"], sweep["source"], trips[name])))
    return settled, trips, source


def cd_run(corner, header, trips, dark_v, dark_i):
    """V_PD0 (V), C_D (F) and mean dark current (A) at each drawn pixel's trim code, from
    one column run with the test current on every drawn pixel."""
    folder = folder_for(corner, "cd")
    pixels = [Drawn(name, place, trim, [TEST_CURRENT]) for name, place, trim, _ in DRAWN]
    lowest = min(trips.values())
    window = math.ceil((corner.vdd - lowest) * 80e-15 / TEST_CURRENT / CLOCK_PERIOD) * CLOCK_PERIOD
    last = min(pixels, key=lambda pixel: trips[pixel.name])
    pixels.remove(last)
    pixels.append(last)
    deck, opened = column_deck(corner, header, pixels, [], [window],
                               pixel_copies(folder, len(pixels)),
                               counter_copies(folder, len(pixels)), stop_level=lowest - 0.2)
    run_ngspice(folder, "cd", deck)
    waves = read_wrdata(folder / "waves.txt", list(column_probes(pixels)))
    readings = {}
    for pixel in pixels:
        v_pd0, _, dark, c_d = read_discharge(waves["x"], waves[f"{pixel.name}_pd"],
                                             opened[0] + 2e-9, trips[pixel.name], TEST_CURRENT,
                                             dark_v, dark_i)
        readings[pixel.name] = (v_pd0, c_d, dark)
    return readings


def column_run(corner, header, name, pixels, groups, frames):
    """One column transient; waves, final bit voltages, openings and seconds."""
    began = time.monotonic()
    folder = folder_for(corner, name)
    pixel_file = pixel_copies(folder, len(pixels))
    counter_file = counter_copies(folder, len(pixels))
    for attempt, max_step in enumerate(MAX_STEPS):
        deck, opened = column_deck(corner, header, pixels, groups, frames, pixel_file,
                                   counter_file, max_step=max_step)
        try:
            run_ngspice(folder, name, deck)
            break
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or attempt + 1 == len(MAX_STEPS):
                raise
            print(f"  {name} stalled at a {max_step * 1e9:.0f} ns largest step; again at "
                  f"{MAX_STEPS[attempt + 1] * 1e9:.0f} ns", flush=True)
    waves = read_wrdata(folder / "waves.txt", list(column_probes(pixels)))
    bits = read_figures(folder / f"{name}.log",
                        [f"{pixel.name}_q{bit}" for pixel in pixels for bit in range(8)])
    return waves, bits, opened, time.monotonic() - began


def convert(corner, run, pixel, vtrip, c_d, dark_v, dark_i):
    """Code, formula and figures of the pixel's last frame."""
    waves, bits, opened, _ = run
    t, pd, done = waves["x"], waves[f"{pixel.name}_pd"], waves[f"{pixel.name}_done"]
    read_at = opened[-1] + 2e-9
    code = binary_code([bits[f"{pixel.name}_q{bit}"] for bit in range(8)], corner.vddd)
    v_pd0 = value_at(t, pd, read_at)
    tripped = crossing_time(t, pd, vtrip, "falling", read_at)
    off = pixel.light_off[-1] if pixel.light_off else None
    if off is not None and opened[-1] + off < tripped:
        raise MeasurementError(f"{pixel.name}: the light went off before pd reached Vtrip")
    current = pixel.currents[-1] + mean_along(t, pd, dark_v, dark_i, read_at, tripped)
    done_at = crossing_time(t, done, corner.vdd / 2, "rising", read_at)
    formula = float(formula_code(v_pd0, vtrip, c_d, FCLK, current))
    return {"code": code, "formula": formula, "error": code - formula, "v_pd0": v_pd0,
            "current": current, "delay": done_at - tripped, "done": done_at}


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    header = corner.header.read_text()
    write_spiceinit(corner.folder)

    # Join the drawn arrays' parallel fingers, which holds only without mismatch
    if re.search(r"_mismatch\b", header):
        raise MeasurementError("the column bench joins parallel devices and cannot run a mismatch sample")
    netlist = corner.folder / "merged.spice"
    netlist.write_text(merge_parallel(corner.netlist.read_text()))
    corner = replace(corner, netlist=netlist)
    vdd = corner.vdd
    print(f"column at {corner.name}, reset {RESET_LENGTH * 1e6:.1f} us, {WORKERS} workers",
          flush=True)

    # Settle the column in its sampling state and sweep each drawn pixel's trip
    with ThreadPoolExecutor(WORKERS) as pool:
        trips_run = pool.submit(trip_run, corner, header)
        dark_v, dark_i = pool.submit(dark_curve, corner).result()
        settled, trips, source = trips_run.result()
    for name, *_ in DRAWN:
        print(f"{name}_vtrip_mv = {trips[name] * 1e3:.3f}")
    print(f"vtrip_source_current_na = {source * 1e9:.6f}")
    for name, *_ in DRAWN:
        print(f"{name}_settled_vbp_v = {settled[f'settled_{name}_vbp']:.6f}")
    print(f"settled_vcpc_v = {settled['settled_highlight_vcp']:.6f}")
    print(f"settled_drop_mv = {settled['settled_highlight_drop'] * 1e3:.3f}")

    # Measure C_D on pd under the test current, every drawn pixel in one run
    readings = cd_run(corner, header, trips, dark_v, dark_i)
    for name, *_ in DRAWN:
        v_pd0, c_d, _ = readings[name]
        print(f"{name}_cd_ff = {c_d * 1e15:.3f}")
        print(f"{name}_cd_vpd0_v = {v_pd0:.5f}")

    # Light each drawn pixel for its code, and turn the light off once pd is
    # well below the trip, so that no bright pixel forward-biases its junction
    bright, dark = [], []
    for name, place, trim, target in DRAWN:
        v_pd0, c_d, dark_current = readings[name]
        if target is None:
            current = HIGHLIGHT_CURRENT
        else:
            current = photocurrent_for_code(target, v_pd0, trips[name], c_d, FCLK) - dark_current
        off = light_off_time(v_pd0, c_d, current + dark_current)
        bright.append(Drawn(name, place, trim, [current] * 2, [off] * 2))
        if name == "dim":
            dark.append(Drawn(name, place, trim, [current], [off]))
        else:
            dark.append(Drawn(name, place, trim, [0.0]))
    bright_groups = [LoadGroup(count, place, [trip] * 2)
                     for (count, place), trip in zip(GROUPS, BRIGHT_TRIPS)]
    dark_groups = [LoadGroup(count, place, [None]) for count, place in GROUPS]

    # Run the bright scene for two frames and the dark one for its first, side by side
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {"bright": pool.submit(column_run, corner, header, "bright", bright,
                                      bright_groups, [FIRST_WINDOW, LAST_WINDOW]),
                "dark": pool.submit(column_run, corner, header, "dark", dark, dark_groups,
                                    [FIRST_WINDOW])}
        runs = {name: run.result() for name, run in runs.items()}
    scenes = {"bright": bright, "dark": dark}

    # Settling of every drawn pixel's held vbp when reset opens, first and next frame
    first, following = [], []
    for scene, (waves, _, opened, _) in runs.items():
        for pixel in scenes[scene]:
            target = settled[f"settled_{pixel.name}_vbp"]
            for frame, opening in enumerate(opened):
                offset = held_offset(waves["x"], waves[f"{pixel.name}_vbp"], target, opening)
                (following if frame else first).append(offset)
                print(f"{scene}_{pixel.name}_frame{frame + 1}_vbp_offset_mv = {offset * 1e3:.4f}")

    # Time from the first reset's start until every held vbp stays within the row's 0.5 mV
    waves, _, opened, _ = runs["bright"]
    start = opened[0] - RESET_LENGTH
    times = [settle_time(waves["x"], waves[f"{pixel.name}_vbp"],
                         settled[f"settled_{pixel.name}_vbp"], start, opened[0], SETTLE_BAND)
             for pixel in scenes["bright"]]
    print(f"settle_first_us = {max(times) * 1e6:.3f}")
    print(f"settling_first_mv = {worst(first) * 1e3:.4f}")
    print(f"settling_next_mv = {worst(following) * 1e3:.4f}")
    print(f"settling_mv = {worst(first + following) * 1e3:.4f}")

    # Far-end vdda drop when each sample ends
    drops = []
    for scene, (waves, _, opened, _) in runs.items():
        for frame, opening in enumerate(opened):
            drop = (value_at(waves["x"], waves["rail_foot"], opening)
                    - value_at(waves["x"], waves["rail_top"], opening))
            drops.append(drop)
            print(f"{scene}_frame{frame + 1}_vdda_drop_mv = {drop * 1e3:.3f}")
    print(f"vdda_drop_mv = {max(drops) * 1e3:.3f}")
    print(f"vdda_drop_change_mv = {(max(drops) - min(drops)) * 1e3:.4f}")

    # Trip point of the dim pixel in the first frame, with bright and with dark
    # neighbours; both scenes are alike until that frame's reset opens
    levels = {}
    for scene, (waves, _, opened, _) in runs.items():
        levels[scene] = trip_level(waves["x"], waves["dim_pd"], waves["dim_out"], vdd,
                                   opened[0] + 2e-9)
        print(f"{scene}_dim_trip_mv = {levels[scene] * 1e3:.4f}")
    print(f"crosstalk_mv = {abs(levels['bright'] - levels['dark']) * 1e3:.4f}")

    # Lines in the sample of the bright scene's second frame, which starts with every latch set
    waves, _, opened, _ = runs["bright"]
    start = opened[-1] - RESET_LENGTH
    latched = sum(value_at(waves["x"], waves[f"{pixel.name}_done"], start) > vdd / 2
                  for pixel in scenes["bright"])
    print(f"latched_at_reset = {latched}")
    for line, target in (("vbpc", settled["settled_highlight_vbp"]),
                         ("vcpc", settled["settled_highlight_vcp"])):
        trace = waves[f"{line}_top"]
        print(f"{line}_peak_mv = {excursion(waves['x'], trace, target, start, opened[-1]) * 1e3:.3f}")
        print(f"{line}_end_mv = {held_offset(waves['x'], trace, target, opened[-1]) * 1e3:.4f}")

    # Conversion of each drawn pixel in the last frame, against its own trip point and C_D
    errors = []
    results = {}
    for scene, run in runs.items():
        for pixel in scenes[scene]:
            if not pixel.currents[-1] > 0:
                continue
            _, c_d, _ = readings[pixel.name]
            result = convert(corner, run, pixel, trips[pixel.name], c_d, dark_v, dark_i)
            results[(scene, pixel.name)] = result
            errors.append(result["error"])
            tag = f"{scene}_{pixel.name}"
            print(f"  {tag}: code {result['code']}, formula {result['formula']:.2f}", flush=True)
            print(f"{tag}_code = {result['code']}")
            print(f"{tag}_formula = {result['formula']:.3f}")
            print(f"{tag}_vpd0_v = {result['v_pd0']:.5f}")
            print(f"{tag}_id_na = {result['current'] * 1e9:.4f}")
            print(f"{tag}_delay_ns = {result['delay'] * 1e9:.2f}")
    print(f"error_lsb = {worst(errors):.4f}")

    # Power and idle current of each drawn pixel from vdda, with its share of column_bias.
    # The counter runs through d_cosim, so no logic power is in these.
    waves, _, opened, _ = runs["bright"]
    t = waves["x"]
    start = opened[-1] - RESET_LENGTH
    for pixel in scenes["bright"]:
        done = results[("bright", pixel.name)]["done"]
        own = window_mean(t, waves[f"{pixel.name}_supply"] * waves[f"{pixel.name}_current"],
                          start, done)
        share = window_mean(t, waves["rail_foot"] * waves["bias_current"], start, done) / PIXELS
        idle_start, idle_stop = idle_window(done)
        idle_own = window_mean(t, waves[f"{pixel.name}_current"], idle_start, idle_stop)
        idle_share = window_mean(t, waves["bias_current"], idle_start, idle_stop) / PIXELS
        print(f"{pixel.name}_power_uw = {(own + share) * 1e6:.4f}")
        print(f"{pixel.name}_pixel_power_uw = {own * 1e6:.4f}")
        print(f"{pixel.name}_idle_ua = {(idle_own + idle_share) * 1e6:.6f}")
        print(f"{pixel.name}_pixel_idle_ua = {idle_own * 1e6:.6f}")
    print("  power and idle are analog only: the counter runs through d_cosim")

    for scene, run in runs.items():
        print(f"{scene}_run_s = {run[3]:.1f}")
    print(f"column took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"column failed: {error}", file=sys.stderr)
        sys.exit(1)
