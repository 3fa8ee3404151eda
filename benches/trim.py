#!/usr/bin/env python3
# trim: per-sample trim code found at typical, held at the run's corner

import sys
import time

from balpix import MeasurementError
from balpix.bench import (cached, corner_from_environment, model_lines, typical_header,
                          without_seed, write_spiceinit)
from balpix.decks import trip_points
from balpix.trimsearch import find_trim_code

UNTRIMMED_CODE = 16


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    folder = corner.folder
    write_spiceinit(folder)
    print(f"trim at {corner.name}, seed {corner.seed}", flush=True)

    # Build the typical header of this sample and a mismatch-free one
    typical = typical_header(corner.header.read_text())
    typical_path = folder / "typical.spice"
    typical_path.write_text(typical)
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(typical.replace("_mismatch", ""))

    # Take the nominal trip point at mid code as the target, once for every sample
    netlist = corner.netlist.read_text()
    target = cached(["trim nominal", netlist, without_seed(nominal_path.read_text())],
                    lambda: trip_points(folder, "nominal", nominal_path, corner.netlist, 3.3,
                                        [UNTRIMMED_CODE])[0][0])
    print(f"  target {target * 1e3:.3f} mV", flush=True)

    # Search this sample's code at typical, once for every corner
    def measure(code):
        return trip_points(folder, f"search_{code}", typical_path, corner.netlist, 3.3, [code])[0][0]

    def search():
        found = find_trim_code(measure, target)
        return {"code": found.code, "clamped": found.clamped, "sweeps": found.measurements}

    found = cached(["trim search", netlist, model_lines(typical), str(target)], search)
    print(f"  code {found['code']} after {found['sweeps']} sweeps", flush=True)

    # Hold the code and measure at this corner
    (untrimmed, trimmed), source = trip_points(folder, "held", corner.header, corner.netlist,
                                               corner.vdd, [UNTRIMMED_CODE, found["code"]])
    print(f"target_mv = {target * 1e3:.4f}")
    print(f"vtrip_untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"vtrip_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"code = {found['code']}")
    print(f"code_clamped = {int(found['clamped'])}")
    print(f"source_current_na = {source * 1e9:.6f}")
    print(f"trim took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
