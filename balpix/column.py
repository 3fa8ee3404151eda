# Column-mode decks and measurements

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from balpix.bench import run_ngspice
from balpix.decks import CLOCK_PERIOD, RESET_LENGTH, ROOT, trim_bits
from balpix.errors import MeasurementError
from balpix.measure import crossing_time, value_at
from balpix.pixel import OPTIONS

# Column timing. csmp, the column's own sample, rises four clock periods
# before rst, so the lines are back at their full reference before the hold
# switches close, and falls one after rst, so they carry it while every
# pixel's hold switches turn off and step only once they are all off.
SAMPLE_LEAD = 400e-9
SAMPLE_LAG = 100e-9

PIXELS = 64
REFERENCE_CURRENT = 1e-6

# Column wires, per pixel pitch. The pitch is the drawn core_col's height,
# until a drawn pixel tile sets it. Metal2 sheet resistance is that of the
# kit's Magic extraction rules (ihp-sg13g2-extract.tech) in the typical,
# high-end and low-end variants, taken with the corner's resistor setting,
# at 27 C. The rail's metal rises about 0.29 %/K with temperature, and vdda
# enters the rail at both ends of the column. The capacitance per um is
# Metal2 over field in the same rules (18.2 aF/um2 and 34.8 aF/um of fringe
# a side), with about 40 aF/um more to a neighbour on each side of a bias line.
PITCH = 35.6e-6
METAL2_SHEET = {"typ": 0.088, "wcs": 0.103, "bcs": 0.073}
METAL_TC = 2.9e-3
RAIL_WIDTH = 2e-6
LINE_WIDTH = 0.3e-6
RAIL_CAP_PER_M = 0.11e-15 / 1e-6
LINE_CAP_PER_M = 0.16e-15 / 1e-6

# Light goes off once pd is predicted this low, after the trip
LIGHT_OFF_LEVEL = 0.3

# Largest time step of a column transient, and the one to try again with. A
# run that stops with a time step too small is repeated once at the other,
# because where such a stall happens moves with the step.
MAX_STEPS = (20e-9, 10e-9)
RAMP_STEPS = (10e-9, 5e-9, 2e-9)

# Held trip: the column samples from its operating point, smp falls at
# HOLD_START, and each pixel's input then falls at RAMP_SLOPE through a
# window of RAMP_SPAN either side of its sampling trip
HOLD_START = 100e-9
RAMP_START = 500e-9
RAMP_SPAN = 6e-3
RAMP_SLOPE = 2e3

# Held vbp step, read this long after rst falls against the line just before
STEP_DELAY = 200e-9

COLUMN_REFERENCE = """\
* bench reference from its own supply, a PMOS mirror sourcing 1 uA into iref
vbench vb 0 {vdd}
iin rd 0 1u
xr1 rd rd vb vb sg13_hv_pmos w=4u l=10u
xr2 iref rd vb vb sg13_hv_pmos w=4u l=10u
"""


@dataclass
class Drawn:
    """A whole pixel_col on the column."""
    name: str
    position: int
    trim_code: int
    currents: list
    light_off: list = None


@dataclass
class LoadGroup:
    """Pixels lumped at one place on the column, tripping at the given times."""
    count: int
    position: int
    trips: list


def merge_parallel(netlist_text):
    """The netlist with identical kit devices inside each subcircuit joined into one with m.

    A drawn array extracts every finger as its own device, which makes the
    column's transients several times slower. Devices with the same nodes and
    the same sizes are exactly parallel, so without mismatch one device with
    m of their number is the same circuit.
    """
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    merged, counts, first = [], {}, {}
    inside = False
    for line in lines:
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            if inside:
                raise MeasurementError(f"subcircuit {tokens[1]} opens inside another")
            inside, counts, first = True, {}, {}
        elif tokens[:1] == [".ends"]:
            if not inside:
                raise MeasurementError("'.ends' without a subcircuit")
            for key, index in first.items():
                if counts[key] > 1:
                    merged[index] += f" m={counts[key]}"
            inside = False
        elif inside and _kit_device(tokens):
            key = " ".join(tokens[1:])
            if key in counts:
                counts[key] += 1
                continue
            counts[key], first[key] = 1, len(merged)
        merged.append(line)
    if inside:
        raise MeasurementError("netlist ends inside a subcircuit")
    return "\n".join(merged) + "\n"


def joined_netlist(corner, header_text, bench):
    """The sign-off netlist with its parallel fingers joined, written into the run
    folder as merged.spice; its path and text. Joining holds only without mismatch."""
    if re.search(r"_mismatch\b", header_text):
        raise MeasurementError(f"the {bench} joins parallel devices and cannot run a mismatch sample")
    text = merge_parallel(corner.netlist.read_text())
    path = Path(corner.folder) / "merged.spice"
    path.write_text(text)
    return path, text


def subcircuits(text):
    """Subcircuit names defined in a netlist text, lower case."""
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def kit_cells(library_text, names):
    """The subcircuits of the kit's cell netlist with the given names, in its order."""
    wanted = {name.lower() for name in names}
    kept, inside = [], False
    for line in library_text.splitlines():
        tokens = line.split()
        if tokens[:1] and tokens[0].lower() == ".subckt" and len(tokens) > 1:
            inside = tokens[1].lower() in wanted
        if inside:
            kept.append(line)
        if tokens[:1] and tokens[0].lower() == ".ends":
            inside = False
    missing = wanted - subcircuits("\n".join(kept))
    if missing:
        raise MeasurementError(f"kit cell netlist lacks {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def instantiated(text):
    """Subcircuit names that the instances of a netlist text use, lower case."""
    names = set()
    for line in text.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 1 and tokens[0][0] in "xX":
            names.add(tokens[-1].lower())
    return names


def supply_deck(deck_text, includes):
    """A column supply deck with its bench includes replaced by the given files.

    The deck names circuits/pixel_col.sp and build/counter_gates.sp relative
    to benches/; in their place come, in order, the files of includes (header,
    joined netlist, pixel, counter and the kit cells that it uses).
    """
    lines = deck_text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".include ")]
    names = [lines[index].split(None, 1)[1].strip() for index in found]
    if names != ["../circuits/pixel_col.sp", "../build/counter_gates.sp"]:
        raise MeasurementError(f"supply deck includes {names}, not the pixel and its counter")
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError("supply deck has no title line")
    body = [line for index, line in enumerate(lines) if index not in found]
    return "\n".join([body[0], *(f".include {path}" for path in includes), *body[1:]]) + "\n"


def _kit_device(tokens):
    # An instance of a kit MOS device that carries no multiplier yet
    if not tokens or tokens[0][0] not in "xX":
        return False
    names = [token for token in tokens[1:] if "=" not in token]
    if not names or not names[-1].startswith(("sg13_lv_", "sg13_hv_")):
        return False
    return not any(token.lower().startswith("m=") for token in tokens)


def wire_per_pitch(header_text):
    """Resistance (ohm) and capacitance (F) of one pitch of rail and of bias line."""
    found = re.search(r"cornerRES\.lib\s+res_(typ|wcs|bcs)", header_text)
    if not found:
        raise MeasurementError("header names no resistor corner")
    sheet = METAL2_SHEET[found.group(1)]
    return {"rail_r": sheet * PITCH / RAIL_WIDTH, "rail_c": RAIL_CAP_PER_M * PITCH,
            "line_r": sheet * PITCH / LINE_WIDTH, "line_c": LINE_CAP_PER_M * PITCH}


def openings(frames, reset_length=RESET_LENGTH, start=0.0):
    """Time (s) at which reset opens in each frame; the first reset starts at start."""
    times = [start + reset_length]
    for window in frames[:-1]:
        times.append(times[-1] + window + reset_length)
    for time in times:
        if abs(time / CLOCK_PERIOD - round(time / CLOCK_PERIOD)) > 1e-6:
            raise ValueError(f"reset opens at {time:.6g} s, off the rising clock edge")
    return times


def light_off_time(v_pd0, c_d, current, level=LIGHT_OFF_LEVEL):
    """Time (s) after the opening at which pd reaches level under the current (A)."""
    if not (current > 0 and c_d > 0):
        raise ValueError(f"current {current} A and C_D {c_d} F must be positive")
    if not v_pd0 > level:
        raise MeasurementError(f"V_PD0 {v_pd0:.4g} V lies below {level} V")
    return (v_pd0 - level) * c_d / current


def pwl(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"pwl times do not increase: {times}")
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"


def level_steps(initial, changes, edge=1e-9):
    # Points of a level that starts at initial and steps at each (time, level)
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time, level), (time + edge, new)]
        level = new
    return points


def column_timing(opened, reset_length, vdd, vddd):
    """rst, csmp and rst_n points of the frames, from a sampling column at time 0.

    rst falls on the rising clock edge that opens each frame and rises
    reset_length before the next opening. csmp brackets rst by a clock
    period on either side. rst_n rises on the falling edge after the
    opening and falls with rst.
    """
    rst, csmp, rst_n = [], [], []
    for index, opening in enumerate(opened):
        rst.append((opening, 0.0))
        csmp.append((opening + SAMPLE_LAG, 0.0))
        rst_n.append((opening + CLOCK_PERIOD / 2, vddd))
        if index + 1 < len(opened):
            start = opened[index + 1] - reset_length
            if not start - SAMPLE_LEAD > opening + SAMPLE_LAG:
                raise ValueError(f"frame {index + 1} is too short for the column's sample")
            rst.append((start, vdd))
            csmp.append((start - SAMPLE_LEAD, vdd))
            rst_n.append((start, 0.0))
    return level_steps(vdd, rst), level_steps(vdd, csmp), level_steps(0.0, rst_n)


def _light(pixel, opened, reset_length, end):
    # The light of each frame starts with its reset and may go off after the trip
    offs = pixel.light_off or [None] * len(opened)
    if len(pixel.currents) != len(opened) or len(offs) != len(opened):
        raise ValueError(f"{pixel.name}: one photocurrent and light-off time a frame")
    first = opened[0] - reset_length
    if first > 0:
        points = [(0.0, 0.0), (first, 0.0), (first + 1e-9, pixel.currents[0])]
    else:
        points = [(0.0, pixel.currents[0])]
    for index, opening in enumerate(opened):
        current = pixel.currents[index]
        last = opened[index + 1] - reset_length if index + 1 < len(opened) else end
        level = current
        if offs[index] is not None and opening + offs[index] < last - 2e-9:
            off = opening + offs[index]
            points += [(off, current), (off + 1e-9, 0.0)]
            level = 0.0
        if index + 1 < len(opened):
            following = pixel.currents[index + 1]
            points += [(last, level), (last + 1e-9, following)]
    return pwl(points)


def _trips(group, opened, reset_length):
    # A group's latch sets at its trip and clears just after the next reset starts
    if len(group.trips) != len(opened):
        raise ValueError("one trip time a frame for every load group")
    points = [(0.0, 0.0)]
    level = 0.0
    for index, opening in enumerate(opened):
        if group.trips[index] is not None:
            rise = opening + group.trips[index]
            points += [(rise, 0.0), (rise + 1e-9, 1.0)]
            level = 1.0
        if index + 1 < len(opened) and level:
            clear = opened[index + 1] - reset_length + 2e-9
            points += [(clear, 1.0), (clear + 1e-9, 0.0)]
            level = 0.0
    return points


def load_subcircuit(count):
    """Bench model of count pixels on the lines: the gate area, switches and stage-1
    current of core_col at trim code 16, with pdn driven by the bench."""
    def fingers(per_pixel, width):
        number = count * per_pixel
        return f"w={number * width:.4g}u ng={number}"

    return f"""\
.subckt column_load_{count} smp pdn vbpc vcpc vdda vss
* sample = smp and not pdn, and its late copy, as trim_mirror
xpdnn pdn_b pdn vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xpdnp pdn_b pdn vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xnand1 sample_b smp nand vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xnand2 nand pdn_b vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xnand3 sample_b smp vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xnand4 sample_b pdn_b vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xsmpn sample sample_b vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xsmpp sample sample_b vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xlaten sample_late_b sample vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xlatep sample_late_b sample vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u

* hold switches with their dummies, and the power-down pull-up of the held
* cascode gate to pdn
xholdb vbp sample_b vbpc vdda sg13_hv_pmos {fingers(1, 0.6)} l=0.4u
xdummyb vbp sample vbp vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xlineb vbpc smp vbpc vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xholdc vcp sample vcpc vss sg13_hv_nmos {fingers(1, 0.6)} l=0.45u
xdummyc vcp sample_late_b vcp vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xoff vcp pdn_b pdn vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u

* held vbp: 46 units carry the code-16 current, 23 more are gate area only
* (15 deselected trim units and the comparator's 8 stage-2 units)
xon ncas vbp vdda vdda sg13_hv_pmos {fingers(46, 0.6)} l=4u
xgate vdda vbp vdda vdda sg13_hv_pmos {fingers(23, 0.6)} l=4u

* held vcp: the output cascode and the stage-2 cascode
xcas x1 vcp ncas vdda sg13_hv_pmos {fingers(1, 3)} l=1u
xcas2 vdda vcp vdda vdda sg13_hv_pmos {fingers(1, 1)} l=1u

* stage-1 input devices, on until the group trips
xin x1 vdda vss vss sg13_hv_nmos {fingers(1, 2)} l=2u
.ends column_load_{count}
"""


# Column counters count a digital clock that rises at every clock period and
# falls half-way, 0.6 ns ahead of the sensed edges of a clock line. The clock
# line couples into no analog block in these decks, and its edges took two
# thirds of a column transient's time steps. The pixel's own benches keep it.
SENSED_CLOCK = "asense [%vd(clk half) %vd(rst_n half) %vd(stop half)] [dclk drst dstop]"
SENSED_WITHOUT_CLOCK = "asense [%vd(rst_n half) %vd(stop half)] [drst dstop]"
COUNTER_CLOCK = """\
vclock_control clock_control vss 0
aclock clock_control dclk clock_{index}
.model clock_{index} d_osc cntl_array=[-1 1] freq_array=[{frequency:.6g} {frequency:.6g}]
+ duty_cycle=0.5 init_phase=180"""


def counter_copies(folder, count):
    """One d_cosim counter a drawn pixel, counter_1 to counter_count, in one file.

    Instances of one library share its static state, so each loads its own
    copy. Each also needs its own irreversible value: two instances with the
    same one crash ngspice 45. Each counts a digital clock of its own in place
    of the sensed clock line (see COUNTER_CLOCK).
    """
    folder = Path(folder)
    library = ROOT / "build/counter_cosim.so"
    if not library.is_file():
        raise MeasurementError(f"missing {library}; run make logic")
    source = (ROOT / "circuits/counter_cosim.sp").read_text()
    texts = []
    for index in range(1, count + 1):
        copy = folder / f"counter_{index}.so"
        shutil.copyfile(library, copy)
        texts.append(_counter_text(source, index, copy))
    path = folder / "counters.sp"
    path.write_text("\n".join(texts))
    return path


def _counter_text(source, index, library):
    models = ("sense", "logic", "drive")
    lines, renamed = [], set()
    for line in source.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", "counter"]:
            line = line.replace(".subckt counter", f".subckt counter_{index}", 1)
            renamed.add("subckt")
        elif tokens[:2] == [".ends", "counter"]:
            line = f".ends counter_{index}"
            renamed.add("ends")
        elif len(tokens) > 2 and tokens[0] == ".model" and tokens[1] in models:
            line = line.replace(f".model {tokens[1]} ", f".model {tokens[1]}_{index} ", 1)
            if tokens[1] == "logic":
                if "$ROOT/build/counter_cosim.so" not in line:
                    raise MeasurementError("counter_cosim.sp no longer loads $ROOT/build/counter_cosim.so")
                line = line.replace("$ROOT/build/counter_cosim.so", str(library))
                line += f" irreversible={index}"
            renamed.add(tokens[1])
        elif tokens and tokens[0].lower().startswith("a") and tokens[-1] in models:
            line = line[:line.rindex(tokens[-1])] + f"{tokens[-1]}_{index}"
            renamed.add("instance " + tokens[-1])
            if tokens[-1] == "sense":
                if not line.startswith(SENSED_CLOCK):
                    raise MeasurementError("counter_cosim.sp no longer senses clk first")
                line = SENSED_WITHOUT_CLOCK + line[len(SENSED_CLOCK):]
                lines.append(COUNTER_CLOCK.format(index=index, frequency=1 / CLOCK_PERIOD))
                renamed.add("clock")
        lines.append(line)
    expected = {"subckt", "ends", "clock", *models, *(f"instance {model}" for model in models)}
    if renamed != expected:
        raise MeasurementError(f"counter_cosim.sp: could not rename {sorted(expected - renamed)}")
    return "\n".join(lines) + "\n"


def pixel_copies(folder, count):
    """pixel_col_1 to pixel_col_count, each with its own counter, in one file."""
    source = (ROOT / "circuits/pixel_col.sp").read_text()
    texts = []
    for index in range(1, count + 1):
        text, subckts = re.subn(r"^\.subckt pixel_col ", f".subckt pixel_col_{index} ", source,
                                flags=re.MULTILINE)
        text, ends = re.subn(r"^\.ends pixel_col\b", f".ends pixel_col_{index}", text,
                             flags=re.MULTILINE)
        text, counters = re.subn(r"^(x\S+ .*) counter\s*$", rf"\1 counter_{index}", text,
                                 flags=re.MULTILINE)
        if (subckts, ends, counters) != (1, 1, 1):
            raise MeasurementError("pixel_col.sp: expected one subckt, one end and one counter")
        texts.append(text)
    path = Path(folder) / "pixel_cols.sp"
    path.write_text("\n".join(texts))
    return path


def column_places(pixels, groups):
    places = sorted({0, *(pixel.position for pixel in pixels), *(group.position for group in groups)})
    if places[-1] > PIXELS or len(places) != 1 + len(pixels) + len(groups):
        raise ValueError(f"drawn pixels and load groups need places of their own in 1 to {PIXELS}")
    if sum(group.count for group in groups) + len(pixels) > PIXELS:
        raise ValueError(f"more than {PIXELS} pixels on the column")
    return places


def column_wires(places, wire):
    # One pi section a stretch between neighbouring places, from the foot up.
    # The rail goes on a pitch past the last pixel to its second feed, which
    # meets the foot's supply node rail0.
    lines = []
    node_c = {place: 0.0 for place in places}
    tc = f"tc1={METAL_TC:g}"
    for lower, upper in zip(places, places[1:]):
        pitches = upper - lower
        lines.append(f"rrail{upper} rail{lower} rail{upper} {wire['rail_r'] * pitches:.5g} {tc}")
        lines.append(f"rvbpc{upper} vbpc{lower} vbpc{upper} {wire['line_r'] * pitches:.5g} {tc}")
        lines.append(f"rvcpc{upper} vcpc{lower} vcpc{upper} {wire['line_r'] * pitches:.5g} {tc}")
        for place in (lower, upper):
            node_c[place] += pitches / 2
    top = places[-1]
    beyond = PIXELS + 1 - top
    lines.append(f"rrailtop rail{top} rail0 {wire['rail_r'] * beyond:.5g} {tc}")
    node_c[top] += beyond / 2
    for place in places:
        rail_c = node_c[place] + (beyond / 2 if place == 0 else 0)
        lines.append(f"crail{place} rail{place} 0 {wire['rail_c'] * rail_c:.5g}")
    for place in places:
        line_c = node_c[place] - (beyond / 2 if place == top else 0)
        lines.append(f"cvbpc{place} vbpc{place} 0 {wire['line_c'] * line_c:.5g}")
        lines.append(f"cvcpc{place} vcpc{place} 0 {wire['line_c'] * line_c:.5g}")
    return "\n".join(lines)


def dark_off(place):
    """vdk and vddk of a pixel at place, both on its rail, so that its dark source is off."""
    return f"rail{place} rail{place}"


def trim_resistors(name, code):
    return "\n".join(f"rt{bit}_{name} {'high' if value else '0'} trim{bit}_{name} 1k"
                     for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)))


def load_groups(groups, smp, pdn):
    # Load group instances and their subcircuits; pdn names a node of each group
    subcircuits = "".join(load_subcircuit(count) for count in sorted({g.count for g in groups}))
    instances = [f"xload{index} {smp} {pdn.format(index=index)} vbpc{group.position} "
                 f"vcpc{group.position} rail{group.position} 0 column_load_{group.count}"
                 for index, group in enumerate(groups, 1)]
    return subcircuits + "\n".join(instances)


def column_probes(pixels):
    """Saved vectors of a column transient, by the names that the readers use."""
    probes = {"rail_foot": "v(rail0)", "bias_current": "i(vbias)"}
    top = max(pixel.position for pixel in pixels)
    probes.update({"vbpc_top": f"v(vbpc{top})", "vcpc_top": f"v(vcpc{top})"})
    for pixel in pixels:
        name, place = pixel.name, pixel.position
        probes.update({f"{name}_pd": f"v(pd_{name})", f"{name}_out": f"v(x{name}.xcore.out)",
                       f"{name}_done": f"v(done_{name})", f"{name}_vbp": f"v(x{name}.xcore.vbp)",
                       f"{name}_vcp": f"v(x{name}.xcore.vcp)", f"{name}_line": f"v(vbpc{place})",
                       f"{name}_rail": f"v(rail{place})"})
    return probes


def column_deck(corner, header_text, pixels, groups, frames, pixel_file, counter_file,
                reset_length=RESET_LENGTH, stop_level=None, max_step=MAX_STEPS[0]):
    """Transient of the column: frames of reset (the sample) and conversion.

    The run starts from the operating point of a sampling column, rst and
    csmp high, as after a long reset. Reset opens on a rising clock edge and
    rst_n rises on the falling edge after it. With stop_level the run ends
    once the last drawn pixel's pd has fallen below it in the last frame.
    """
    vdd, vddd = corner.vdd, corner.vddd
    places = column_places(pixels, groups)
    wire = wire_per_pitch(header_text)
    opened = openings(frames, reset_length)
    end = opened[-1] + frames[-1]
    rst, csmp, rst_n = column_timing(opened, reset_length, vdd, vddd)

    groups_text = []
    for index, group in enumerate(groups, 1):
        trips = [(time, vdd * level) for time, level in _trips(group, opened, reset_length)]
        groups_text.append(f"vpdn{index} pdns{index} 0 {pwl(trips)}\n"
                           f"rpdn{index} pdns{index} pdn{index} 1k")

    pixels_text = []
    for index, pixel in enumerate(pixels, 1):
        name, place = pixel.name, pixel.position
        pixels_text.append(f"""\
xd_{name} 0 pd_{name} dantenna w=8u l=8u
iph_{name} pd_{name} 0 {_light(pixel, opened, reset_length, end)}
{trim_resistors(name, pixel.trim_code)}
x{name} rail{place} vddd 0 pd_{name} rst rst_n clk vbpc{place} vcpc{place} {dark_off(place)}
+ trim4_{name} trim3_{name} trim2_{name} trim1_{name} trim0_{name}
+ {' '.join(f'q{bit}_{name}' for bit in range(8))} done_{name} pixel_col_{index}""")

    probes = column_probes(pixels)
    bits = [f"v(q{bit}_{pixel.name})" for pixel in pixels for bit in range(8)]
    finals = "\n".join(
        f"let {pixel.name}_q{bit} = v(q{bit}_{pixel.name})[length(time) - 1]\n"
        f'echo "{pixel.name}_q{bit} = $&{pixel.name}_q{bit}"'
        for pixel in pixels for bit in range(8))
    stop = ""
    if stop_level is not None:
        last = pixels[-1].name
        stop = f"stop when time > {opened[-1]:.10g} when v(pd_{last}) < {stop_level:.4g}"

    deck = f"""* column of {PIXELS} pixels
.include {corner.header}
.include {corner.netlist}
.include {pixel_file}
.include {counter_file}
{OPTIONS}
* Runs stopped with a time step too small as a comparator tripped, and once
* the step was cut no step passed the photodiode's convergence test. A tighter
* charge tolerance keeps the steps into a trip short. An rshunt of 1e14 ohm,
* which once helped too, made the operating point fail on the drawn column.
.options chgtol=1e-15

* supplies, vdda entering the rail at both ends of the column
vdd rail0 0 {vdd}
vddd vddd 0 {vddd}
vhigh high 0 {vdd}

{COLUMN_REFERENCE.format(vdd=vdd)}
* column_bias at the foot
vbias rail0 supply_bias 0
xbias iref csmp vbpc0 vcpc0 supply_bias 0 column_bias

* rail and bias lines
{column_wires(places, wire)}

* controls through 1 kOhm with 1 ns edges. The counters count their own
* digital clock, so the clock line stays low.
vclk ck 0 0
rclk ck clk 1k
vrst rs 0 {pwl(rst)}
rrst rs rst 1k
vcsmp cs 0 {pwl(csmp)}
rcsmp cs csmp 1k
vrstn rn 0 {pwl(rst_n)}
rrstn rn rst_n 1k

* load groups
{chr(10).join(groups_text)}
{load_groups(groups, "rst", "pdn{index}")}

* drawn pixels, each with its photodiode and its own counter
{chr(10).join(pixels_text)}

.control
set wr_singlescale
save {' '.join(probes.values())} {' '.join(bits)}
{stop}
tran 2n {end:.10g} 0 {max_step:.3g}
wrdata waves.txt {' '.join(probes.values())}
{finals}
.endc
.end
"""
    return deck, opened


def _trip_pixels(pixels, corner, smp, inputs):
    # core_col of each drawn pixel with its reset device off, its latch held
    # cleared, and its pd driven through 1 kOhm from the source named by inputs
    parts = []
    for pixel in pixels:
        name, place = pixel.name, pixel.position
        parts.append(f"""\
xd_{name} 0 pd_{name} dantenna w=8u l=8u
{inputs(name)}
rin_{name} in_{name} pd_{name} 1k
{trim_resistors(name, pixel.trim_code)}
x{name} pd_{name} 0 latch {smp} vbpc{place} vcpc{place} {dark_off(place)}
+ trim4_{name} trim3_{name} trim2_{name} trim1_{name} trim0_{name} done_{name} rail{place} 0 core_col""")
    return "\n".join(parts)


def column_trip_deck(corner, header_text, pixels, groups):
    """DC of the column in its sampling state, then a sweep of each drawn pixel's pd.

    Each drawn pixel is core_col with smp and csmp held high, so that it
    stays on the lines. The operating point gives the settled lines, held
    nodes and rail. Each sweep drives one pixel's pd through 1 kOhm while
    the others sit well above their trip.
    """
    vdd = corner.vdd
    places = column_places(pixels, groups)
    wire = wire_per_pitch(header_text)
    settled, sweeps = [], []
    for pixel in pixels:
        name, place = pixel.name, pixel.position
        settled.append(f"""\
let settled_{name}_vbp = v(x{name}.vbp)
let settled_{name}_vcp = v(x{name}.vcp)
let settled_{name}_drop = v(rail0) - v(rail{place})
echo "settled_{name}_vbp = $&settled_{name}_vbp"
echo "settled_{name}_vcp = $&settled_{name}_vcp"
echo "settled_{name}_drop = $&settled_{name}_drop\"""")
        sweeps.append(f"""\
dc vin_{name} 0.45 1.25 5m
meas dc coarse find v(in_{name}) when v(x{name}.out)={vdd / 2} cross=1
let lo = coarse - 0.006
let hi = coarse + 0.006
dc vin_{name} $&lo $&hi 40u
let source = i(vin_{name})
wrdata trip_{name}.txt v(x{name}.out) v(done_{name}) source""")

    return f"""* column in its sampling state, trip sweeps
.include {corner.header}
.include {corner.netlist}
.options method=gear reltol=1e-4

vdd rail0 0 {vdd}
vhigh high 0 {vdd}
{COLUMN_REFERENCE.format(vdd=vdd)}
* smp and csmp held high, latches held cleared, through 1 kOhm
vsmp ss 0 {vdd}
rsmp ss smp 1k
rcsmp ss csmp 1k
rlatch high latch 1k
xbias iref csmp vbpc0 vcpc0 rail0 0 column_bias

{column_wires(places, wire)}

{load_groups(groups, "smp", "0")}

{_trip_pixels(pixels, corner, "smp", lambda name: f"vin_{name} in_{name} 0 1.3")}

.control
set wr_singlescale
op
{chr(10).join(settled)}
{chr(10).join(sweeps)}
.endc
.end
"""


def held_trip_deck(corner, header_text, pixels, groups, starts, held=True, max_step=10e-9):
    """Transient of the column from its sampling state, each drawn pixel's pd ramped
    slowly down through its trip.

    With held, smp falls at HOLD_START and csmp a clock period later, so
    each pixel converts on its held bias as in a frame; otherwise both stay
    high and the ramp gives the sampling trip under the same slope. Each pd
    starts at its pixel's entry of starts (V) and falls RAMP_SPAN twice.
    """
    vdd = corner.vdd
    places = column_places(pixels, groups)
    wire = wire_per_pitch(header_text)
    stop = RAMP_START + 2 * RAMP_SPAN / RAMP_SLOPE
    if held:
        smp = pwl(level_steps(vdd, [(HOLD_START, 0.0)]))
        csmp = pwl(level_steps(vdd, [(HOLD_START + SAMPLE_LAG, 0.0)]))
    else:
        smp = csmp = pwl(level_steps(vdd, []) + [(stop, vdd)])

    def ramp(name):
        start = starts[name]
        points = [(0.0, start), (RAMP_START, start), (stop, start - 2 * RAMP_SPAN)]
        return f"vin_{name} in_{name} 0 {pwl(points)}"

    probes = [f"v(x{p.name}.out) v(pd_{p.name}) v(x{p.name}.vbp) v(vbpc{p.position}) "
              f"v(x{p.name}.vcp) v(done_{p.name})" for p in pixels]
    return f"""* column held trip, slow input ramps {'after the sample' if held else 'while sampling'}
.include {corner.header}
.include {corner.netlist}
{OPTIONS}

vdd rail0 0 {vdd}
vhigh high 0 {vdd}
{COLUMN_REFERENCE.format(vdd=vdd)}
* smp and csmp through 1 kOhm with 1 ns edges, latches held cleared
vsmp ss 0 {smp}
rsmp ss smp 1k
vcsmp cs 0 {csmp}
rcsmp cs csmp 1k
rlatch high latch 1k
xbias iref csmp vbpc0 vcpc0 rail0 0 column_bias

{column_wires(places, wire)}

{load_groups(groups, "smp", "0")}

{_trip_pixels(pixels, corner, "smp", ramp)}

.control
set wr_singlescale
save {' '.join(probes)}
tran 2n {stop:.10g} 0 {max_step:.3g}
wrdata held.txt {' '.join(probes)}
.endc
.end
"""


def run_stepped(folder, name, deck_for, steps):
    """Run the deck that deck_for(max_step) gives, again at the next largest step if
    ngspice stops with a time step too small."""
    for attempt, max_step in enumerate(steps):
        try:
            return run_ngspice(folder, name, deck_for(max_step))
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower() or attempt + 1 == len(steps):
                raise
            print(f"  {name} stalled at a {max_step * 1e9:.0f} ns largest step; again at "
                  f"{steps[attempt + 1] * 1e9:.0f} ns", flush=True)


def held_columns(pixels):
    """Names of the columns that held_trip_deck writes."""
    return [f"{p.name}_{part}" for p in pixels
            for part in ("out", "pd", "vbp", "line", "vcp", "done")]


def held_offset(t, held, settled, opening):
    """Held node less its settled value (V) when reset opens."""
    return value_at(t, held, opening) - settled


def held_step(t, held, line, opening, delay=STEP_DELAY):
    """Held node delay after the opening less the line just before it (V)."""
    return value_at(t, held, opening + delay) - value_at(t, line, opening - 2e-9)


def settle_time(t, v, settled, start, stop, band):
    """Time (s) from start after which v stays within band of its settled value up to stop.

    A trace still outside the band at stop gives the whole window.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if not band > 0:
        raise ValueError(f"band {band} V must be positive")
    inside = (t >= start) & (t <= stop)
    times, levels = t[inside], np.abs(v[inside] - settled)
    outside = np.flatnonzero(levels > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 == times.size:
        return stop - start
    # Interpolate the last entry into the band
    t0, t1, l0, l1 = times[last], times[last + 1], levels[last], levels[last + 1]
    return t0 + (l0 - band) * (t1 - t0) / (l0 - l1) - start


def trip_level(t, pd, out, vdda, after):
    """pd (V) when out first falls through vdda/2 after the given time."""
    tripped = crossing_time(t, out, vdda / 2, "falling", after)
    return value_at(t, pd, tripped)


def excursion(t, v, settled, start, stop):
    """Largest rise (V) of v above its settled value within start..stop."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    levels = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return float(np.max(levels) - settled)


def window_mean(t, y, start, stop):
    """Time average of y over start..stop, ends interpolated."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("waveform holds NaN or infinity")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def worst(values):
    """Largest magnitude of the values."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"values hold NaN or infinity: {values}")
    return float(np.max(np.abs(values)))


# column trim sweeps
