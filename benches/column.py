#!/usr/bin/env python3
# column: 64 pixels on one pair of bias lines

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from balpix import MeasurementError
from balpix.bench import corner_from_environment, run_ngspice, write_spiceinit
from balpix.column import (HOLD_START, MAX_STEPS, PIXELS, RAMP_SPAN, RAMP_START,
                           RAMP_STEPS, REFERENCE_CURRENT, RESET_LENGTH, STEP_DELAY, Drawn,
                           LoadGroup, column_deck, column_probes, column_trip_deck, counter_copies,
                           excursion, held_columns, held_offset, held_step, held_trip_deck,
                           joined_netlist, light_off_time, pixel_copies, run_stepped, settle_time,
                           trip_level, window_mean, worst)
from balpix.decks import CLOCK_PERIOD
from balpix.measure import (binary_code, crossing_time, formula_code, mean_along,
                            photocurrent_for_code, trip_point, value_at)
from balpix.pixel import FCLK, TEST_CURRENT, dark_curve, read_discharge
from balpix.spicedata import read_figures, read_wrdata

WORKERS = min(3, len(os.sched_getaffinity(0)))

# Drawn pixels at the middle of the column, the far end from both rail feeds:
# name, place from the foot, trim code, target code. The highlight takes
# HIGHLIGHT_CURRENT in place of a code.
DRAWN = [("low", 31, 31, 15), ("dim", 32, 0, 232), ("highlight", 33, 16, None)]
HIGHLIGHT_CURRENT = 1e-6

# The other 61 pixels in four groups, each at its centre, and the times after
# the opening at which they trip in a bright scene
GROUPS = [(15, 8), (15, 23), (15, 41), (16, 56)]
BRIGHT_TRIPS = (1.2e-6, 1.6e-6, 2.4e-6, 4.0e-6)

SETTLE_BAND = 0.5e-3
DIM_CODE = 232
WINDOW = math.ceil(DIM_CODE * 1.08 + 10) * CLOCK_PERIOD


def folder_for(corner, name):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    return folder


def drawn_still():
    return [Drawn(name, place, trim, []) for name, place, trim, _ in DRAWN]


def trip_run(corner, header):
    """Settled lines, held nodes and rail in the sampling state, and each drawn pixel's
    sampling trip point from a DC sweep."""
    groups = [LoadGroup(count, place, []) for count, place in GROUPS]
    folder = folder_for(corner, "trips")
    run_ngspice(folder, "trips", column_trip_deck(corner, header, drawn_still(), groups))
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


def ramp_run(corner, header, starts, held):
    """Trip point of each drawn pixel under a slow falling ramp, held or sampling, and
    for the held run the held vbp step at the sample's end."""
    name = "held" if held else "sampling"
    groups = [LoadGroup(count, place, []) for count, place in GROUPS]
    folder = folder_for(corner, name)
    run_stepped(folder, name,
                lambda step: held_trip_deck(corner, header, drawn_still(), groups, starts, held,
                                            step), RAMP_STEPS)
    waves = read_wrdata(folder / "held.txt", held_columns(drawn_still()))
    trips, steps = {}, {}
    for pixel, *_ in DRAWN:
        if max(waves[f"{pixel}_done"]) > corner.vdd / 2:
            raise MeasurementError(f"latch of {pixel} set during its ramp")
        trips[pixel] = trip_level(waves["x"], waves[f"{pixel}_pd"], waves[f"{pixel}_out"],
                                  corner.vdd, RAMP_START)
        if held:
            steps[pixel] = held_step(waves["x"], waves[f"{pixel}_vbp"], waves[f"{pixel}_line"],
                                     HOLD_START)
    return trips, steps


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
    _, opened = column_deck(corner, header, pixels, groups, frames, pixel_file, counter_file)
    run_stepped(folder, name,
                lambda step: column_deck(corner, header, pixels, groups, frames, pixel_file,
                                         counter_file, max_step=step)[0], MAX_STEPS)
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

    # Join the drawn arrays' parallel fingers
    netlist, _ = joined_netlist(corner, header, "column bench")
    corner = replace(corner, netlist=netlist)
    vdd = corner.vdd
    print(f"column at {corner.name}, reset {RESET_LENGTH * 1e6:.1f} us, {WORKERS} workers",
          flush=True)

    # Settle the column in its sampling state and sweep each drawn pixel's trip
    with ThreadPoolExecutor(WORKERS) as pool:
        trips_run = pool.submit(trip_run, corner, header)
        dark_v, dark_i = pool.submit(dark_curve, corner).result()
        settled, sampling, source = trips_run.result()
    print(f"vtrip_source_current_na = {source * 1e9:.6f}")
    for name, *_ in DRAWN:
        print(f"{name}_settled_vbp_v = {settled[f'settled_{name}_vbp']:.6f}")
    print(f"settled_vcpc_v = {settled['settled_dim_vcp']:.6f}")

    # Ramp every pd through its trip after a sample and while sampling, and
    # measure C_D under the test current, side by side
    starts = {name: sampling[name] + RAMP_SPAN for name, *_ in DRAWN}
    with ThreadPoolExecutor(WORKERS) as pool:
        held_run = pool.submit(ramp_run, corner, header, starts, True)
        sampling_run = pool.submit(ramp_run, corner, header, starts, False)
        cd = pool.submit(cd_run, corner, header, sampling, dark_v, dark_i)
        trips, hold_steps = held_run.result()
        ramped, _ = sampling_run.result()
        readings = cd.result()
    shifts = []
    for name, *_ in DRAWN:
        shifts.append(trips[name] - ramped[name])
        print(f"{name}_vtrip_dc_mv = {sampling[name] * 1e3:.3f}")
        print(f"{name}_vtrip_sampling_mv = {ramped[name] * 1e3:.3f}")
        print(f"{name}_vtrip_mv = {trips[name] * 1e3:.3f}")
        print(f"{name}_held_shift_mv = {shifts[-1] * 1e3:.4f}")
        print(f"{name}_ramp_step_mv = {hold_steps[name] * 1e3:.4f}")
    print(f"held_shift_mv = {worst(shifts) * 1e3:.4f}")
    for name, *_ in DRAWN:
        v_pd0, c_d, _ = readings[name]
        print(f"{name}_cd_ff = {c_d * 1e15:.3f}")
        print(f"{name}_cd_vpd0_v = {v_pd0:.5f}")

    # Light each drawn pixel for its code against its held trip, and turn the
    # light off once pd is well below it, so that no bright pixel
    # forward-biases its junction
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
                                      bright_groups, [WINDOW, WINDOW]),
                "dark": pool.submit(column_run, corner, header, "dark", dark, dark_groups,
                                    [WINDOW])}
        runs = {name: run.result() for name, run in runs.items()}
    scenes = {"bright": bright, "dark": dark}

    # Settling of every drawn pixel's held vbp when reset opens. The first
    # frame follows the operating point; the bright scene's second follows a
    # whole frame with the reference stepped down.
    first, following = [], []
    steps = list(hold_steps.values())
    for scene, (waves, _, opened, _) in runs.items():
        for pixel in scenes[scene]:
            target = settled[f"settled_{pixel.name}_vbp"]
            for frame, opening in enumerate(opened):
                tag = f"{scene}_{pixel.name}_frame{frame + 1}"
                offset = held_offset(waves["x"], waves[f"{pixel.name}_vbp"], target, opening)
                (following if frame else first).append(offset)
                print(f"{tag}_vbp_offset_mv = {offset * 1e3:.4f}")

                # A pixel that has tripped by then has coupled its power-down into vbp
                if value_at(waves["x"], waves[f"{pixel.name}_done"], opening + STEP_DELAY) > vdd / 2:
                    print(f"  {tag}: tripped within {STEP_DELAY * 1e9:.0f} ns, no step read")
                    continue
                step = held_step(waves["x"], waves[f"{pixel.name}_vbp"],
                                 waves[f"{pixel.name}_line"], opening)
                steps.append(step)
                print(f"{tag}_vbp_step_mv = {step * 1e3:.4f}")

    # Time from the second reset's start until every held vbp stays within the row's 0.5 mV
    waves, _, opened, _ = runs["bright"]
    start = opened[-1] - RESET_LENGTH
    times = [settle_time(waves["x"], waves[f"{pixel.name}_vbp"],
                         settled[f"settled_{pixel.name}_vbp"], start, opened[-1], SETTLE_BAND)
             for pixel in scenes["bright"]]
    print(f"settle_next_us = {max(times) * 1e6:.3f}")
    print(f"settling_first_mv = {worst(first) * 1e3:.4f}")
    print(f"settling_next_mv = {worst(following) * 1e3:.4f}")
    print(f"settling_mv = {worst(first + following) * 1e3:.4f}")
    print(f"vbp_step_mv = {worst(steps) * 1e3:.4f}")

    # Far-end vdda drop at the middle of the column when each sample ends, and settled
    drops = [settled[f"settled_{name}_drop"] for name, *_ in DRAWN]
    for scene, (waves, _, opened, _) in runs.items():
        for frame, opening in enumerate(opened):
            drop = max(value_at(waves["x"], waves["rail_foot"], opening)
                       - value_at(waves["x"], waves[f"{name}_rail"], opening)
                       for name, *_ in DRAWN)
            drops.append(drop)
            print(f"{scene}_frame{frame + 1}_vdda_drop_mv = {drop * 1e3:.4f}")
    print(f"settled_drop_mv = {max(drops[:len(DRAWN)]) * 1e3:.4f}")
    print(f"vdda_drop_mv = {worst(drops) * 1e3:.4f}")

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
    for line, target in (("vbpc", settled["settled_dim_vbp"]),
                         ("vcpc", settled["settled_dim_vcp"])):
        trace = waves[f"{line}_top"]
        print(f"{line}_peak_mv = {excursion(waves['x'], trace, target, start, opened[-1]) * 1e3:.3f}")
        print(f"{line}_end_mv = {held_offset(waves['x'], trace, target, opened[-1]) * 1e3:.4f}")

    # The column's share of the power over the whole second frame, reference included
    frame_start, frame_end = opened[-1] - RESET_LENGTH, waves["x"][-1]
    supply = window_mean(waves["x"], waves["rail_foot"] * waves["bias_current"], frame_start,
                         frame_end)
    print(f"column_share_uw = {(supply + vdd * REFERENCE_CURRENT) / PIXELS * 1e6:.4f}")

    # Conversion of each drawn pixel in the last frame, against its own held trip and C_D
    errors = []
    for scene, run in runs.items():
        for pixel in scenes[scene]:
            if not pixel.currents[-1] > 0:
                continue
            _, c_d, _ = readings[pixel.name]
            result = convert(corner, run, pixel, trips[pixel.name], c_d, dark_v, dark_i)
            errors.append(result["error"])
            tag = f"{scene}_{pixel.name}"
            print(f"  {tag}: code {result['code']}, formula {result['formula']:.2f}", flush=True)
            print(f"{tag}_code = {result['code']}")
            print(f"{tag}_formula = {result['formula']:.3f}")
            print(f"{tag}_vpd0_v = {result['v_pd0']:.5f}")
            print(f"{tag}_id_na = {result['current'] * 1e9:.4f}")
            print(f"{tag}_delay_ns = {result['delay'] * 1e9:.2f}")
    print(f"error_lsb = {worst(errors):.4f}")

    for scene, run in runs.items():
        print(f"{scene}_run_s = {run[3]:.1f}")
    print(f"column took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"column failed: {error}", file=sys.stderr)
        sys.exit(1)
