#!/usr/bin/env python3
# lag: a lit frame after a dark one and after a bright one, and a dark frame after each,
# at several reset lengths

import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import CLOCK_PERIOD, RESET_LENGTH
from balpix.measure import photocurrent_for_code, value_at
from balpix.pixel import FCLK, convert, counter_view, first_window, pixel_setup, simulate

TRIM_CODE = 16
LIT_CODE = 128
BRIGHT_CODE = 24
DARK_WINDOW = 260 * CLOCK_PERIOD
SHORT_WINDOW = 30 * CLOCK_PERIOD
RESET_LENGTHS = (200e-9, 400e-9, 600e-9, 800e-9, 1000e-9, 1200e-9, 1500e-9)
WORKERS = min(8, len(os.sched_getaffinity(0)))


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    counter = counter_view(corner)
    print(f"lag at {corner.name}, trim code {TRIM_CODE}, {WORKERS} workers", flush=True)
    if RESET_LENGTH not in RESET_LENGTHS:
        raise MeasurementError(f"the stated reset length {RESET_LENGTH * 1e9:.0f} ns is not swept")

    # Measure Vtrip, the dark curve and C_D
    setup = pixel_setup(corner, counter, TRIM_CODE, WORKERS)
    vtrip, v_pd0, c_d = setup["vtrip"], setup["v_pd0"], setup["c_d"]
    current = {code: photocurrent_for_code(code, v_pd0, vtrip, c_d, FCLK) - setup["dark"]
               for code in (LIT_CODE, BRIGHT_CODE)}

    # A dark frame runs a whole frame and drifts down only by leakage. A lit
    # or bright frame ends with pd near 0.3 V, where a longer frame would
    # forward-bias the junction and stall the simulator.
    first = {"dark": (0.0, DARK_WINDOW),
             "bright": (current[BRIGHT_CODE], first_window(BRIGHT_CODE, v_pd0, vtrip)),
             "lit": (current[LIT_CODE], first_window(LIT_CODE, v_pd0, vtrip))}
    lit_window = math.ceil(LIT_CODE * 1.5 + 30) * CLOCK_PERIOD

    def lit_after(before, length):
        photocurrent, window = first[before]
        name = f"{before}_lit_{length * 1e9:.0f}ns"
        return convert(corner, counter, name, TRIM_CODE, [photocurrent, current[LIT_CODE]],
                       [window, lit_window], vtrip, setup["dark_v"], setup["dark_i"],
                       reset_length=length)

    def dark_after(before, length):
        photocurrent, window = first[before]
        name = f"{before}_dark_{length * 1e9:.0f}ns"
        waves, openings = simulate(corner, counter, name, TRIM_CODE, [photocurrent, 0.0],
                                   [window, SHORT_WINDOW], 0.0, reset_length=length)
        return {"v_pd0": value_at(waves["x"], waves["pd"], openings[-1] + 2e-9)}

    with ThreadPoolExecutor(WORKERS) as pool:
        lit = {(before, length): pool.submit(lit_after, before, length)
               for length in RESET_LENGTHS for before in ("dark", "bright")}
        dark = {(before, length): pool.submit(dark_after, before, length)
                for length in RESET_LENGTHS for before in ("dark", "lit")}
        lit = {key: run.result() for key, run in lit.items()}
        dark = {key: run.result() for key, run in dark.items()}

    # Report each order at each length. The analog lag is the V_PD0 difference in LSB of the
    # lit code, which rounding does not hide.
    lsb = (v_pd0 - vtrip) / LIT_CODE
    with open(corner.folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["reset_ns", "first_frame", "second_frame", "vpd0_v", "code"])
        for length in RESET_LENGTHS:
            tag = f"{length * 1e9:.0f}ns"
            for before in ("dark", "bright"):
                run = lit[before, length]
                writer.writerow([f"{length * 1e9:.0f}", before, "lit", f"{run['v_pd0']:.5f}",
                                 run["code"]])
            for before in ("dark", "lit"):
                writer.writerow([f"{length * 1e9:.0f}", before, "dark",
                                 f"{dark[before, length]['v_pd0']:.5f}", ""])
            after_dark, after_bright = lit["dark", length], lit["bright", length]
            lag_mv = (after_bright["v_pd0"] - after_dark["v_pd0"]) * 1e3
            print(f"lag_{tag}_lit_code_lsb = {after_bright['code'] - after_dark['code']}")
            print(f"lag_{tag}_lit_vpd0_mv = {lag_mv:.3f}")
            print(f"lag_{tag}_lit_lsb = {lag_mv * 1e-3 / lsb:.3f}")
            print(f"lag_{tag}_dark_vpd0_mv = "
                  f"{(dark['lit', length]['v_pd0'] - dark['dark', length]['v_pd0']) * 1e3:.3f}")
    stated = lit["bright", RESET_LENGTH]["v_pd0"] - lit["dark", RESET_LENGTH]["v_pd0"]
    print(f"reset_length_ns = {RESET_LENGTH * 1e9:.0f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"lit_photocurrent_na = {current[LIT_CODE] * 1e9:.4f}")
    print(f"bright_photocurrent_na = {current[BRIGHT_CODE] * 1e9:.4f}")
    print(f"lag_lsb = {abs(stated) / lsb:.3f}")
    print(f"lag took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lag failed: {error}", file=sys.stderr)
        sys.exit(1)
