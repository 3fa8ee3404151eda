#!/usr/bin/env python3
# column_trim: trim code of a pixel at the middle of the column, found at typical on its held trip

import sys
import time

from balpix import MeasurementError
from balpix.bench import (cached, corner_from_environment, model_lines, typical_header,
                          without_seed, write_spiceinit)
from balpix.column_trim import (column_trip_points, expected_trips, held_trip_points,
                                nearest_code)

UNTRIMMED_CODE = 16
PROBED_CODES = [0, 16, 31]

# Half the window of each held ramp: in the search about trips drawn between
# probed codes, at the corner about the typical trips moved by the nominal
# pixel's shift
SEARCH_SPAN = 6e-3
CORNER_SPAN = 8e-3


def nominal_target(folder, header, netlist, vdd):
    """Sampling and held trip (V) of the mismatch-free pixel at mid code."""
    (sampling,), _ = column_trip_points(folder, "nominal", header, netlist, vdd,
                                        [UNTRIMMED_CODE])
    (held,) = held_trip_points(folder, "nominal_held", header, netlist, vdd, [UNTRIMMED_CODE],
                               [sampling], SEARCH_SPAN)
    return {"held": held, "sampling": sampling}


def search(folder, typical_path, netlist, target):
    """This sample's code at typical: sampling trips of a few codes place the code, and
    held trips of the codes around it choose it, widened until the nearest is inside."""
    # One run a code: a deck of several sweeps lost its operating point on some samples
    sampling = {code: column_trip_points(folder, f"search_{code}", typical_path, netlist, 3.3,
                                         [code])[0][0] for code in PROBED_CODES}
    guess = nearest_code(sampling, target["sampling"])
    held = {}
    window = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    while True:
        trips = held_trip_points(folder, f"held_{'_'.join(map(str, window))}", typical_path,
                                 netlist, 3.3, window, expected_trips(sampling, window),
                                 SEARCH_SPAN)
        held.update(zip(window, trips))
        best = min(held, key=lambda code: abs(held[code] - target["held"]))
        window = [code for code in (best - 1, best + 1) if 0 <= code <= 31 and code not in held]
        if not window:
            typical = {code: held.get(code, trip) for code, trip in sampling.items()}
            typical.update(held)
            return {"code": best, "typical": sorted(typical.items())}


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    folder = corner.folder
    write_spiceinit(folder)
    print(f"column_trim at {corner.name}, seed {corner.seed}", flush=True)
    netlist_text = corner.netlist.read_text()

    # Build the typical header of this sample and mismatch-free ones
    typical = typical_header(corner.header.read_text())
    typical_path = folder / "typical.spice"
    typical_path.write_text(typical)
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(typical.replace("_mismatch", ""))
    corner_nominal = corner.header.read_text().replace("_mismatch", "")
    corner_nominal_path = folder / "corner_nominal.spice"
    corner_nominal_path.write_text(corner_nominal)

    # Take the nominal pixel's held trip at mid code and typical as the target
    target = cached(["nominal", netlist_text, without_seed(nominal_path.read_text())],
                    lambda: nominal_target(folder, nominal_path, corner.netlist, 3.3))
    print(f"  target {target['held'] * 1e3:.3f} mV held, {target['sampling'] * 1e3:.3f} mV "
          f"sampling", flush=True)

    # Search this sample's code at typical, once for every corner
    found = cached(["search", netlist_text, model_lines(typical), str(target)],
                   lambda: search(folder, typical_path, corner.netlist, target))
    code = found["code"]
    typical_trips = dict(found["typical"])
    print(f"  code {code}; typical trips (code mV) "
          + ", ".join(f"{probed} {trip * 1e3:.2f}" for probed, trip in found["typical"]),
          flush=True)

    # Hold the code and measure both codes' held trips at this corner, each
    # ramp about its typical trip moved as the nominal pixel's
    shifted = cached(["nominal", netlist_text, without_seed(corner_nominal)],
                     lambda: nominal_target(folder, corner_nominal_path, corner.netlist,
                                            corner.vdd))
    shift = shifted["held"] - target["held"]
    codes = [UNTRIMMED_CODE, code]
    expected = [value + shift for value in expected_trips(typical_trips, codes)]
    untrimmed, trimmed = held_trip_points(folder, "corner_held", corner.header, corner.netlist,
                                          corner.vdd, codes, expected, CORNER_SPAN)
    print(f"target_mv = {target['held'] * 1e3:.4f}")
    print(f"nominal_held_mv = {shifted['held'] * 1e3:.4f}")
    print(f"vtrip_untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"vtrip_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"code = {code}")
    print(f"run_time_s = {time.monotonic() - began:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"column_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
