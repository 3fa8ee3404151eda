#!/usr/bin/env python3
# spread: model mid-scale code of one mismatch sample

import dataclasses
import sys
import time

import numpy as np

from balpix import MeasurementError
from balpix.bench import (cached, corner_from_environment, model_lines, typical_header,
                          without_seed, write_spiceinit)
from balpix.decks import CLOCK_PERIOD, ROOT, trip_points
from balpix.modelfit import (ModelFigures, fit_leakage, fit_reset, photocurrent_for_code,
                             reset_curve, run_model)
from balpix.pixel import (FCLK, TEST_CURRENT, counter_view, dark_curve, reset_charge, reset_level,
                          single_frame)
from balpix.trimsearch import find_trim_code

MODEL = ROOT / "build/model/Vmodel_run"
UNTRIMMED_CODE = 16
MID_CODE = 128
RESET_CURRENTS = np.geomspace(4e-9, 16e-9, 4)


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    folder = corner.folder
    write_spiceinit(folder)
    counter = counter_view(corner)
    if not MODEL.is_file():
        raise MeasurementError(f"missing {MODEL}; run make model")
    print(f"spread at {corner.name}, seed {corner.seed}", flush=True)

    # Build the typical header of this sample and mismatch-free ones
    text = corner.header.read_text()
    typical = typical_header(text)
    typical_path = folder / "typical.spice"
    typical_path.write_text(typical)
    target_path = folder / "target.spice"
    target_path.write_text(typical.replace("_mismatch", ""))
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(text.replace("_mismatch", ""))
    nominal = dataclasses.replace(corner, header=nominal_path)

    # Measure the nominal trip point, dark current, reset curve, C_D and the
    # delay at mid-scale, once for every sample
    netlist = corner.netlist.read_text()

    def measure_nominal():
        (vtrip,), _ = trip_points(folder, "nominal_vtrip", nominal_path, corner.netlist,
                                  corner.vdd, [UNTRIMMED_CODE])
        dark_v, dark_i = dark_curve(nominal)
        levels = [reset_level(nominal, f"nominal_reset{index}", UNTRIMMED_CODE, current)
                  for index, current in enumerate(RESET_CURRENTS)]
        level, c_d = reset_charge(nominal, "nominal_charge", UNTRIMMED_CODE, TEST_CURRENT,
                                  vtrip, dark_v, dark_i)
        reset, _ = fit_reset([*RESET_CURRENTS, TEST_CURRENT], [*levels, level])
        leak, _ = fit_leakage(dark_v, dark_i, vtrip - 0.05, max(levels) + 0.05)
        mid_current = photocurrent_for_code(MID_CODE, reset, leak, vtrip, c_d, FCLK)
        delay = single_frame(nominal, counter, "delay", UNTRIMMED_CODE, mid_current,
                             (MID_CODE * 2 + 20) * CLOCK_PERIOD, vtrip, dark_v,
                             dark_i)["delay"]
        return {"vtrip": vtrip, "reset": [float(value) for value in reset],
                "leak": [float(value) for value in leak], "c_d": c_d,
                "mid_current": float(mid_current), "delay": delay}

    measured = cached(["spread nominal", netlist, without_seed(nominal_path.read_text())],
                      measure_nominal)
    vtrip, reset, leak = measured["vtrip"], measured["reset"], measured["leak"]
    c_d, mid_current, delay = measured["c_d"], measured["mid_current"], measured["delay"]

    # Search this sample's trim code at typical, toward the nominal trip point
    # there, once for every bench that trims this sample
    target = vtrip
    if target_path.read_text() != nominal_path.read_text():
        target = cached(["trim nominal", netlist, without_seed(target_path.read_text())],
                        lambda: trip_points(folder, "target", target_path, corner.netlist,
                                            3.3, [UNTRIMMED_CODE])[0][0])

    def measure(code):
        return trip_points(folder, f"search_{code}", typical_path, corner.netlist, 3.3,
                           [code])[0][0]

    def search():
        found = find_trim_code(measure, target)
        return {"code": found.code, "clamped": found.clamped, "sweeps": found.measurements}

    found = cached(["trim search", netlist, model_lines(typical), str(target)], search)
    print(f"  code {found['code']} after {found['sweeps']} sweeps", flush=True)
    (trimmed,), source = trip_points(folder, "held", corner.header, corner.netlist, corner.vdd,
                                     [found["code"]])

    # Measure this sample's reset level at mid-scale
    sample_level = reset_level(corner, "sample_reset", found["code"], mid_current)

    # Feed the model this sample's trimmed trip point and reset level, the rest nominal. The
    # nominal reset curve is shifted through the sample's level, and the delay is held at its
    # mid-scale value because only that slope is run.
    shifted = sample_level + reset[1] * np.log((mid_current + reset[2]) / 1e-9)
    figures = ModelFigures(shifted, reset[1], reset[2], *leak, trimmed, c_d, delay, 0.0, 1.0)
    (mid,) = run_model(MODEL, figures, [mid_current], folder)
    if not mid["tripped"]:
        raise MeasurementError("the model never tripped at mid-scale")
    nominal_level = float(reset_curve(mid_current, *reset))

    print(f"target_mv = {target * 1e3:.4f}")
    print(f"trim_code = {found['code']}")
    print(f"trim_clamped = {int(found['clamped'])}")
    print(f"vtrip_nominal_mv = {vtrip * 1e3:.4f}")
    print(f"vtrip_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"vtrip_source_current_na = {source * 1e9:.6f}")
    print(f"vpd0_nominal_v = {nominal_level:.5f}")
    print(f"vpd0_sample_v = {sample_level:.5f}")
    print(f"vpd0_sample_mv = {sample_level * 1e3:.3f}")
    print(f"mid_photocurrent_na = {mid_current * 1e9:.5f}")
    print(f"cd_ff = {c_d * 1e15:.4f}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    print(f"mid_code_rounded = {mid['code']}")
    print(f"mid_code = {mid['analog']:.4f}")
    print(f"spread took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, RuntimeError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        sys.exit(1)
