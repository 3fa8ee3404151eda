# Trip point sweeps of core_col on column_bias

from pathlib import Path

import numpy as np

from balpix.bench import run_ngspice
from balpix.decks import trip_deck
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


COLUMN_PIXEL = """vsmp smpsrc 0 {vdd}
rsmp smpsrc smp 1k
xcolumn iref smp vbpc vcpc vdda 0 column_bias
xcore vin rst_pd rst_latch smp vbpc vcpc trim4 trim3 trim2 trim1 trim0 done vdda 0 core_col"""


def column_trip_deck(header, netlist, vdd, codes, prefix):
    """DC sweeps of core_col on column_bias, one per trim code.

    smp is held high, so the pixel sits on the lines and the column draws
    its reference. The reset device is off and the latch held cleared.
    """
    return trip_deck(header, netlist, vdd, codes, prefix,
                     reference=COLUMN_REFERENCE.format(vdd=vdd),
                     pixel=COLUMN_PIXEL.format(vdd=vdd), title="column trip point sweeps")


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
