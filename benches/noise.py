#!/usr/bin/env python3
# noise: temporal noise estimate from .noise of the core at its trip point

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from balpix import MeasurementError
from balpix.bench import corner_from_environment, run_ngspice, write_spiceinit
from balpix.decks import REFERENCE, trim_bits, trip_points
from balpix.noise import code_noise, input_referred_rms, reset_noise, shot_noise
from balpix.pixel import TEST_CURRENT, dark_curve, reset_charge
from balpix.spicedata import read_wrdata

TRIM_CODE = 16
CODES = (24, 128, 232)

# Noise below 10 Hz is drift across many frames, and the core has no gain left past 10 GHz
LOWEST, HIGHEST = 10.0, 10e9
CONVERSION_BAND = 40e3


def noise_deck(corner, vtrip):
    """.noise of out against the input source, input at the trip, reset device off, latch cleared."""
    vdd = corner.vdd
    trims = "\n".join(f"vt{bit} s{bit} 0 {vdd * value}\nrt{bit} s{bit} trim{bit} 1k"
                      for bit, value in zip((4, 3, 2, 1, 0), trim_bits(TRIM_CODE)))
    return f"""* comparator noise at the trip point
.include {corner.header}
.include {corner.netlist}
.options method=gear reltol=1e-4
vdd vdda 0 {vdd}
{REFERENCE.format(vdd=vdd)}
vin vsrc 0 dc {vtrip:.7f} ac 1
rin vsrc vin 1k
vrstpd rpsrc 0 0
rrstpd rpsrc rst_pd 1k
vrstlatch rlsrc 0 {vdd}
rrstlatch rlsrc rst_latch 1k
{trims}
xcore vin rst_pd rst_latch iref trim4 trim3 trim2 trim1 trim0 done vdda 0 core
.control
set wr_singlescale
op
print v(xcore.out) v(xcore.x1)
noise v(xcore.out) vin dec 40 {LOWEST:g} {HIGHEST:g}
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def main():
    began = time.monotonic()
    corner = corner_from_environment()
    folder = corner.folder
    write_spiceinit(folder)
    print(f"noise at {corner.name}, trim code {TRIM_CODE}", flush=True)

    # Measure the trip point, the dark current, V_PD0 and C_D
    with ThreadPoolExecutor(2) as pool:
        trip_run = pool.submit(trip_points, folder, "vtrip", corner.header, corner.netlist,
                               corner.vdd, [TRIM_CODE])
        dark_v, dark_i = dark_curve(corner)
        (vtrip,), _ = trip_run.result()
    v_pd0, c_d = reset_charge(corner, "charge", TRIM_CODE, TEST_CURRENT, vtrip, dark_v, dark_i)
    swing = v_pd0 - vtrip

    # Run .noise at the trip and refer the output noise to the input
    log = run_ngspice(folder, "noise", noise_deck(corner, vtrip))
    spectrum = read_wrdata(folder / "noise.txt", ["onoise", "inoise"])
    frequency = spectrum["x"]
    comparator, gain = input_referred_rms(frequency, spectrum["onoise"], spectrum["inoise"])
    fast, _ = input_referred_rms(frequency, spectrum["onoise"], spectrum["inoise"],
                                 CONVERSION_BAND, HIGHEST)
    out_line = [line for line in log.splitlines() if line.strip().startswith("v(xcore.out)")]
    if not out_line:
        raise MeasurementError("noise run printed no operating point of out")
    print(f"  {out_line[0].strip()}", flush=True)

    # Add the three parts in power at the trip
    reset = reset_noise(c_d, corner.temp)
    shot = shot_noise(swing, c_d)
    print(f"vtrip_mv = {vtrip * 1e3:.3f}")
    print(f"vpd0_v = {v_pd0:.5f}")
    print(f"cd_ff = {c_d * 1e15:.4f}")
    print(f"gain_low_frequency = {gain:.1f}")
    print(f"comparator_noise_uv = {comparator * 1e6:.3f}")
    print(f"comparator_noise_above_40khz_uv = {fast * 1e6:.3f}")
    print(f"reset_noise_uv = {reset * 1e6:.3f}")
    print(f"shot_noise_uv = {shot * 1e6:.3f}")
    for code in CODES:
        sigma = code_noise(code, swing, comparator, reset, shot)
        print(f"code{code}_sigma_lsb = {sigma:.4f}")
        print(f"code{code}_comparator_lsb = {code_noise(code, swing, comparator):.4f}")
    print(f"noise took {time.monotonic() - began:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
