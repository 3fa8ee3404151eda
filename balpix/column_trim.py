# Trip point sweeps of core_col on column_bias

from pathlib import Path

import numpy as np

from balpix.bench import run_ngspice
from balpix.decks import trim_bits
from balpix.errors import MeasurementError
from balpix.measure import trip_point, value_at
from balpix.spicedata import read_wrdata

COLUMN_REFERENCE = """\
* bench reference from its own supply, 32 copies of the pixel benches' NMOS mirror
vbench vb 0 {vdd}
iin vb rd 16u
xr1 rd rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
xr2 iref rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
"""
COLUMNS = ["out", "done", "source"]


def column_trip_deck(header, netlist, vdd, codes, prefix):
    """DC sweeps of core_col on column_bias, one per trim code.

    smp is held high, so the pixel sits on the lines and the column draws
    its reference. The reset device is off and the latch held cleared.
    """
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
    return f"""* column trip point sweeps
.include {header}
.include {netlist}
.param t4=0 t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4
vdd vdda 0 {vdd}
{COLUMN_REFERENCE.format(vdd=vdd)}
vin vsrc 0 0.8
rin vsrc vin 1k
vrstpd rpsrc 0 0
rrstpd rpsrc rst_pd 1k
vrstlatch rlsrc 0 {vdd}
rrstlatch rlsrc rst_latch 1k
vsmp smpsrc 0 {vdd}
rsmp smpsrc smp 1k
{sources}
xcolumn iref smp vbpc vcpc vdda 0 column_bias
xcore vin rst_pd rst_latch smp vbpc vcpc trim4 trim3 trim2 trim1 trim0 done vdda 0 core_col
.control
set wr_singlescale
{''.join(runs)}.endc
.end
"""


def sweep_trips(sweeps, codes, vdd):
    """Trip point (V) of each sweep and the largest input source current (A) at those trips.

    Each sweep is a dict of x (vin), out, done and source. A sweep in which
    the latch sets, or out does not cross vdda/2 exactly once rising, raises.
    """
    if len(sweeps) != len(codes) or not sweeps:
        raise MeasurementError(f"{len(sweeps)} sweeps for trim codes {list(codes)}")
    trips, source = [], 0.0
    for sweep, code in zip(sweeps, codes):
        missing = [name for name in ["x", *COLUMNS] if name not in sweep]
        if missing:
            raise MeasurementError(f"sweep of code {code} lacks {missing}")
        if np.max(sweep["done"]) > vdd / 2:
            raise MeasurementError(f"latch set during the sweep of code {code}")
        trip = trip_point(sweep["x"], sweep["out"], vdd, direction="rising")
        trips.append(trip)
        source = max(source, abs(value_at(sweep["x"], sweep["source"], trip)))
    return trips, source


def read_trips(folder, name, codes, vdd):
    """Trip points and source current from the files that column_trip_deck writes."""
    sweeps = [read_wrdata(Path(folder) / f"{name}_{index}.txt", COLUMNS)
              for index in range(len(codes))]
    return sweep_trips(sweeps, codes, vdd)


def column_trip_points(folder, name, header, netlist, vdd, codes):
    """Trip point (V) of each trim code on the column, and the largest source current (A)."""
    run_ngspice(folder, name, column_trip_deck(header, netlist, vdd, codes, name))
    return read_trips(folder, name, codes, vdd)
