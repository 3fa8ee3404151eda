#!/usr/bin/env python3
# lag: a lit frame after a dark one and after a bright one, and a dark frame after each

import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from balpix import MeasurementError
from balpix.bench import corner_from_environment, write_spiceinit
from balpix.decks import CLOCK_PERIOD
from balpix.measure import photocurrent_for_code, value_at
from balpix.pixel import FCLK, convert, counter_view, first_window, pixel_setup, simulate

TRIM_CODE = 16
LIT_CODE = 128
BRIGHT_CODE = 24
DARK_WINDOW = 260 * CLOCK_PERIOD
SHORT_WINDOW = 30 * CLOCK_PERIOD
WORKERS = min(4, len(os.sched_getaffinity(0)))


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    write_spiceinit(corner.folder)
    counter = counter_view(corner)
    print(f"lag at {corner.name}, trim code {TRIM_CODE}, {WORKERS} workers", flush=True)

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

    def lit_after(before):
        photocurrent, window = first[before]
        return convert(corner, counter, f"{before}_lit", TRIM_CODE, [photocurrent, current[LIT_CODE]],
                       [window, lit_window], vtrip, setup["dark_v"], setup["dark_i"])

    def dark_after(before):
        photocurrent, window = first[before]
        waves, openings = simulate(corner, counter, f"{before}_dark", TRIM_CODE, [photocurrent, 0.0],
                                   [window, SHORT_WINDOW], 0.0)
        return {"v_pd0": value_at(waves["x"], waves["pd"], openings[-1] + 2e-9)}

    with ThreadPoolExecutor(WORKERS) as pool:
        lit = dict(zip(("dark", "bright"), pool.map(lit_after, ("dark", "bright"))))
        dark = dict(zip(("dark", "lit"), pool.map(dark_after, ("dark", "lit"))))

    # Report each order
    with open(corner.folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["first_frame", "second_frame", "vpd0_v", "code"])
        for before, run in lit.items():
            writer.writerow([before, "lit", f"{run['v_pd0']:.5f}", run["code"]])
            print(f"{before}_then_lit_code = {run['code']}")
            print(f"{before}_then_lit_vpd0_v = {run['v_pd0']:.5f}")
        for before, run in dark.items():
            writer.writerow([before, "dark", f"{run['v_pd0']:.5f}", ""])
            print(f"{before}_then_dark_vpd0_v = {run['v_pd0']:.5f}")
    print(f"lit_photocurrent_na = {current[LIT_CODE] * 1e9:.4f}")
    print(f"bright_photocurrent_na = {current[BRIGHT_CODE] * 1e9:.4f}")
    print(f"lag_lit_code_lsb = {lit['bright']['code'] - lit['dark']['code']}")
    print(f"lag_lit_vpd0_mv = {(lit['bright']['v_pd0'] - lit['dark']['v_pd0']) * 1e3:.3f}")
    print(f"lag_dark_vpd0_mv = {(dark['lit']['v_pd0'] - dark['dark']['v_pd0']) * 1e3:.3f}")
    print(f"lag took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lag failed: {error}", file=sys.stderr)
        sys.exit(1)
