# Bench decks for the command benches

from pathlib import Path

import numpy as np

from balpix.bench import run_ngspice
from balpix.measure import trip_point, value_at
from balpix.spicedata import read_wrdata

# Take the project from the folder that the bench starts in. Under a planted
# fault that is signoff's patched copy, while the package installed in the
# environment still points at the original tree.
ROOT = Path.cwd()
CLOCK_PERIOD = 100e-9
RESET_LENGTH = 1200e-9

REFERENCE = """\
* bench reference from its own supply, an NMOS mirror with real compliance
vbench vb 0 {vdd}
iin vb rd 0.5u
xr1 rd rd 0 0 sg13_hv_nmos w=4u l=10u
xr2 iref rd 0 0 sg13_hv_nmos w=4u l=10u
"""


def trim_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


CORE = "xcore vin rst_pd rst_latch iref trim4 trim3 trim2 trim1 trim0 done vdda 0 core"


def trip_deck(header, netlist, vdd, codes, prefix, reference=None, pixel=CORE,
              title="trip point sweeps"):
    """DC sweeps of the core, reset device off and latch cleared, one per trim code.

    reference and pixel replace the bench reference and the core's instance,
    for a core fed in another way.
    """
    reference = REFERENCE.format(vdd=vdd) if reference is None else reference
    runs = []
    for index, code in enumerate(codes):
        bits = "\n".join(f"alterparam t{bit}={value}"
                         for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)))
        runs.append(f"""\
{bits}
reset
dc vin 0.3 1.5 5m
meas dc coarse find v(vin) when v(xcore.out)={vdd / 2} cross=1
let lo = coarse - 0.006
let hi = coarse + 0.006
dc vin $&lo $&hi 40u
let source = i(vin)
wrdata {prefix}_{index}.txt v(xcore.out) v(done) source
""")
    sources = "\n".join(f"vt{bit} s{bit} 0 {{t{bit}*{vdd}}}\nrt{bit} s{bit} trim{bit} 1k"
                        for bit in (4, 3, 2, 1, 0))
    return f"""* {title}
.include {header}
.include {netlist}
.param t4=0 t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4
vdd vdda 0 {vdd}
{reference}
vin vsrc 0 0.8
rin vsrc vin 1k
vrstpd rpsrc 0 0
rrstpd rpsrc rst_pd 1k
vrstlatch rlsrc 0 {vdd}
rrstlatch rlsrc rst_latch 1k
{sources}
{pixel}
.control
set wr_singlescale
{''.join(runs)}.endc
.end
"""


def trip_points(folder, name, header, netlist, vdd, codes):
    """Trip point (V) of each trim code, vin where out crosses vdda/2, and the
    largest current (A) that the input source gives at those trips."""
    run_ngspice(folder, name, trip_deck(header, netlist, vdd, codes, name))
    trips, source = [], 0.0
    for index, code in enumerate(codes):
        sweep = read_wrdata(Path(folder) / f"{name}_{index}.txt", ["out", "done", "source"])
        if np.max(sweep["done"]) > vdd / 2:
            raise ValueError(f"latch set during the sweep of code {code}")
        trip = trip_point(sweep["x"], sweep["out"], vdd, direction="rising")
        trips.append(trip)
        source = max(source, abs(value_at(sweep["x"], sweep["source"], trip)))
    return trips, source
