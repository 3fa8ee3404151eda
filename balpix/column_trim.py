# Trim of a pixel at the middle of the column, on its held trip point

import re
from pathlib import Path

import numpy as np

from balpix.bench import run_ngspice, write_spiceinit
from balpix.column import (COLUMN_REFERENCE, RAMP_STEPS, SAMPLE_LAG, SAMPLE_LEAD, Drawn,
                           LoadGroup, column_places, column_wires, level_steps, load_groups, pwl,
                           run_stepped, wire_per_pitch)
from balpix.decks import RESET_LENGTH, ROOT, trim_bits, trip_deck
from balpix.errors import MeasurementError
from balpix.measure import crossing_time, trip_point, value_at
from balpix.spicedata import read_wrdata

COLUMNS = ["out", "done", "source"]

# The trimmed pixel sits at the middle of the column, farthest from both rail
# feeds, and the other 63 pixels load the rail and lines in four groups
PLACE = 32
GROUPS = [LoadGroup(16, 8, []), LoadGroup(15, 23, []), LoadGroup(16, 41, []),
          LoadGroup(16, 56, [])]

# One held trip segment: csmp rises, smp SAMPLE_LEAD later, the sample
# lasts a reset, smp and csmp fall, and the input ramps down at RAMP_SLOPE
# through span either side of the expected trip. The trim compares trips
# taken at one slope, so the comparator's lag of some 0.1 mV is common to
# all of them.
RAMP_DELAY = 400e-9
RAMP_SLOPE = 5e3
SEGMENT_TAIL = 100e-9

# The column's foot. column_bias comes from its schematic: its mismatch moves
# every pixel of the column alike, which the trim takes up, and its drawn
# array of over 500 devices would set the run time of every sample.
FOOT = """\
vfeed vdda rail0 0
xcolumn iref csmp vbpc0 vcpc0 rail0 0 column_bias_schematic
"""


def schematic_bias(folder):
    """circuits/column_bias.sp renamed column_bias_schematic, written into folder."""
    text = (ROOT / "circuits/column_bias.sp").read_text()
    text, opened = re.subn(r"^\.subckt column_bias ", ".subckt column_bias_schematic ", text,
                           flags=re.MULTILINE)
    text, closed = re.subn(r"^\.ends column_bias\b", ".ends column_bias_schematic", text,
                           flags=re.MULTILINE)
    if (opened, closed) != (1, 1):
        raise MeasurementError("column_bias.sp: expected one subckt and one end")
    path = Path(folder) / "column_bias_schematic.sp"
    path.write_text(text)
    return path


def _column(header_text, bias_path):
    places = column_places([Drawn("trimmed", PLACE, 0, [])], GROUPS)
    return f"""\
.include {bias_path}
{FOOT}
{column_wires(places, wire_per_pitch(header_text))}
{load_groups(GROUPS, "smp", "0")}
"""


def column_trip_deck(header, header_text, netlist, bias_path, vdd, codes, prefix):
    """DC sweeps of the middle pixel's core_col on the column, one per trim code.

    smp and csmp are held high, so the pixel sits on the lines and the column
    draws its full reference. The reset device is off and the latch held cleared.
    """
    pixel = f"""* Some mismatch samples found no operating point with the deselected trim
* drains floating; 1e13 ohm to ground (0.3 pA at most) gives them one.
.options rshunt=1e13
vsmp smpsrc 0 {vdd}
rsmp smpsrc smp 1k
rcsmp smpsrc csmp 1k
{_column(header_text, bias_path)}
xcore vin rst_pd rst_latch smp vbpc{PLACE} vcpc{PLACE} rail{PLACE} rail{PLACE} trim4 trim3 trim2 trim1 trim0 done rail{PLACE} 0 core_col"""
    return trip_deck(header, netlist, vdd, codes, prefix,
                     reference=COLUMN_REFERENCE.format(vdd=vdd), pixel=pixel,
                     title="column trip point sweeps")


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
    """Sampling trip point (V) of each trim code on the column, and the largest source current (A)."""
    bias_path = schematic_bias(folder)
    deck = column_trip_deck(header, Path(header).read_text(), netlist, bias_path, vdd, codes, name)
    run_ngspice(folder, name, deck)
    return read_trips(folder, name, codes, vdd)


def segment_times(index, span):
    """Start, hold, ramp start and end (s) of held trip segment index."""
    ramp_time = 2 * span / RAMP_SLOPE
    start = index * (SAMPLE_LEAD + RESET_LENGTH + RAMP_DELAY + ramp_time + SEGMENT_TAIL)
    hold = start + SAMPLE_LEAD + RESET_LENGTH
    ramp = hold + RAMP_DELAY
    return start, hold, ramp, ramp + ramp_time


def held_deck(header, header_text, netlist, bias_path, vdd, codes, starts, span,
              max_step=10e-9):
    """One transient of the middle pixel: for each code a sample, then a hold in which
    vin falls from its entry of starts (V) through twice span (V).

    The run starts from the operating point of the first code's sample.
    """
    if len(codes) != len(starts) or not codes:
        raise ValueError("one ramp start for every trim code")
    smp, csmp, vin = [], [], [(0.0, starts[0])]
    bits = {bit: [] for bit in (4, 3, 2, 1, 0)}
    for index, (code, start_level) in enumerate(zip(codes, starts)):
        start, hold, ramp, end = segment_times(index, span)
        if index:
            csmp.append((start, vdd))
            smp.append((start + SAMPLE_LEAD, vdd))
            vin += [(start, vin[-1][1]), (start + 1e-9, start_level)]
        for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)):
            bits[bit].append((start + 2e-9 if index else 0.0, vdd * value))
        smp.append((hold, 0.0))
        csmp.append((hold + SAMPLE_LAG, 0.0))
        vin += [(ramp, start_level), (end, start_level - 2 * span)]
    end = segment_times(len(codes) - 1, span)[3] + 50e-9

    def levels(points):
        # Every bit's first point is its level at time 0
        return pwl(level_steps(points[0][1], points[1:]))

    sources = "\n".join(
        f"vt{bit} s{bit} 0 {levels(bits[bit])}\nrt{bit} s{bit} trim{bit} 1k" for bit in bits)
    return f"""* column held trip point ramps
.include {header}
.include {netlist}
.options method=gear reltol=1e-4 cshunt=1e-17 rshunt=1e13
vdd vdda 0 {vdd}
vhigh high 0 {vdd}
{COLUMN_REFERENCE.format(vdd=vdd)}
* smp and csmp through 1 kOhm with 1 ns edges, reset device off, latch held cleared
vsmp ss 0 {pwl(level_steps(vdd, smp))}
rsmp ss smp 1k
vcsmp cs 0 {pwl(level_steps(vdd, csmp))}
rcsmp cs csmp 1k
rrstpd 0 rst_pd 1k
rrstlatch high rst_latch 1k
{sources}
vin vsrc 0 {pwl(vin)}
rin vsrc vin 1k
{_column(header_text, bias_path)}
xcore vin rst_pd rst_latch smp vbpc{PLACE} vcpc{PLACE} rail{PLACE} rail{PLACE} trim4 trim3 trim2 trim1 trim0 done rail{PLACE} 0 core_col
.control
set wr_singlescale
save v(xcore.out) v(vin) v(done)
tran 2n {end:.10g} 0 {max_step:.3g}
wrdata ramps.txt v(xcore.out) v(vin) v(done)
.endc
.end
"""


def ramp_trips(waves, count, vdd, span):
    """vin (V) where out first falls through vdd/2 in each segment's ramp."""
    t = waves["x"]
    if np.max(waves["done"]) > vdd / 2:
        raise MeasurementError("latch set during the held trip ramps")
    trips = []
    for index in range(count):
        _, _, ramp, end = segment_times(index, span)
        tripped = crossing_time(t, waves["out"], vdd / 2, "falling", ramp)
        if tripped > end:
            raise MeasurementError(f"out did not fall within the ramp of segment {index + 1}")
        trips.append(value_at(t, waves["vin"], tripped))
    return trips


def held_trip_points(folder, name, header, netlist, vdd, codes, expected, span):
    """Held trip point (V) of each code, each ramp centred on its expected trip (V)."""
    folder = Path(folder) / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    bias_path = schematic_bias(folder)
    starts = [trip + span for trip in expected]
    run_stepped(folder, name,
                lambda step: held_deck(header, Path(header).read_text(), netlist, bias_path, vdd,
                                       codes, starts, span, step), RAMP_STEPS)
    waves = read_wrdata(folder / "ramps.txt", ["out", "vin", "done"])
    return ramp_trips(waves, len(codes), vdd, span)


def expected_trips(trips, codes):
    """Trip (V) of each code by straight lines between the measured codes of trips."""
    known = sorted(trips)
    levels = [trips[code] for code in known]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasurementError(f"trip points do not rise with the code: {trips}")
    return [float(np.interp(code, known, levels)) for code in codes]


def nearest_code(trips, target, lowest=0, highest=31):
    """Code whose trip, by straight lines between the measured ones, lies nearest the target."""
    codes = list(range(lowest, highest + 1))
    levels = expected_trips(trips, codes)
    return codes[int(np.argmin(np.abs(np.asarray(levels) - target)))]

