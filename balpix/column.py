# Column-mode decks and measurements

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from balpix.decks import CLOCK_PERIOD, ROOT, trim_bits
from balpix.errors import MeasurementError
from balpix.measure import crossing_time, value_at
from balpix.pixel import OPTIONS

# Sample window of every column frame (rst high). From held nodes and lines
# at vdda, every drawn pixel's held vbp comes within 0.5 mV of its settled
# value 2.2 us after reset starts at each corner, so 5 us leaves more than
# twice that.
RESET_LENGTH = 5e-6

PIXELS = 64
REFERENCE_CURRENT = 16e-6

# Column wires, per pixel pitch. The pitch is the drawn core_col's height,
# until a drawn pixel tile sets it. Metal2 sheet resistance is that of the
# kit's Magic extraction rules (ihp-sg13g2-extract.tech) in the typical,
# high-end and low-end variants, taken with the corner's resistor setting.
# The capacitance per um is Metal2 over field in the same rules (18.2 aF/um2
# and 34.8 aF/um of fringe a side), with about 40 aF/um more to a neighbour
# on each side of a bias line.
PITCH = 35.6e-6
METAL2_SHEET = {"typ": 0.088, "wcs": 0.103, "bcs": 0.073}
RAIL_WIDTH = 1e-6
LINE_WIDTH = 0.3e-6
RAIL_CAP_PER_M = 0.09e-15 / 1e-6
LINE_CAP_PER_M = 0.16e-15 / 1e-6

# Light goes off once pd is predicted this low, after the trip
LIGHT_OFF_LEVEL = 0.3

# A pause before the first frame: the column samples, then the bench pulls
# both lines and every held node to vdda with the reference off, and the
# first reset starts at PAUSE_END
PULL_START = 0.2e-6
PULL_STOP = 1.2e-6
PAUSE_END = 1.5e-6

IDLE_DELAY = 2e-6
IDLE_PERIODS = 10

# Largest time step of a column transient, and the one to try again with. A
# run that stops with a time step too small is repeated once at the other,
# because where such a stall happens moves with the step.
MAX_STEPS = (20e-9, 10e-9)

COLUMN_REFERENCE = """\
* bench reference from its own supply, 32 copies of the pixel benches' NMOS mirror
vbench vb 0 {vdd}
iin vb rd {current:.6g}
xr1 rd rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
xr2 iref rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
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


def openings(frames, reset_length=RESET_LENGTH, start=PAUSE_END):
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


def _pwl(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"pwl times do not increase: {times}")
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"


def _light(pixel, opened, reset_length, end):
    # The light of each frame starts with its reset and may go off after the trip
    offs = pixel.light_off or [None] * len(opened)
    if len(pixel.currents) != len(opened) or len(offs) != len(opened):
        raise ValueError(f"{pixel.name}: one photocurrent and light-off time a frame")
    first = opened[0] - reset_length
    points = [(0.0, 0.0), (first, 0.0), (first + 1e-9, pixel.currents[0])]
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
    return _pwl(points)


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
* sample = smp and not pdn, as trim_mirror
xpdnn pdn_b pdn vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xpdnp pdn_b pdn vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xnand1 sample_b smp nand vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xnand2 nand pdn_b vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xnand3 sample_b smp vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xnand4 sample_b pdn_b vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xsmpn sample sample_b vss vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xsmpp sample sample_b vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u

* hold switches and the power-down pull-up of the held cascode gate
xholdb vbp sample_b vbpc vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xholdcp vcp sample_b vcpc vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u
xholdcn vcp sample vcpc vss sg13_hv_nmos {fingers(1, 0.3)} l=0.45u
xoff vcp pdn_b vdda vdda sg13_hv_pmos {fingers(1, 0.3)} l=0.4u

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


def counter_copies(folder, count):
    """One d_cosim counter a drawn pixel, counter_1 to counter_count, in one file.

    Instances of one library share its static state, so each loads its own
    copy. Each also needs its own irreversible value: two instances with the
    same one crash ngspice 45.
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
        lines.append(line)
    expected = {"subckt", "ends", *models, *(f"instance {model}" for model in models)}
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


def _places(pixels, groups):
    places = sorted({0, *(pixel.position for pixel in pixels), *(group.position for group in groups)})
    if places[-1] > PIXELS or len(places) != 1 + len(pixels) + len(groups):
        raise ValueError(f"drawn pixels and load groups need places of their own in 1 to {PIXELS}")
    if sum(group.count for group in groups) + len(pixels) > PIXELS:
        raise ValueError(f"more than {PIXELS} pixels on the column")
    return places


def _wires(places, wire):
    # One pi section a stretch between neighbouring places, from the foot up
    lines = []
    node_c = {place: 0.0 for place in places}
    for lower, upper in zip(places, places[1:]):
        pitches = upper - lower
        lines.append(f"rrail{upper} rail{lower} rail{upper} {wire['rail_r'] * pitches:.5g}")
        lines.append(f"rvbpc{upper} vbpc{lower} vbpc{upper} {wire['line_r'] * pitches:.5g}")
        lines.append(f"rvcpc{upper} vcpc{lower} vcpc{upper} {wire['line_r'] * pitches:.5g}")
        for place in (lower, upper):
            node_c[place] += pitches / 2
    for place in places:
        lines.append(f"crail{place} rail{place} 0 {wire['rail_c'] * node_c[place]:.5g}")
        lines.append(f"cvbpc{place} vbpc{place} 0 {wire['line_c'] * node_c[place]:.5g}")
        lines.append(f"cvcpc{place} vcpc{place} 0 {wire['line_c'] * node_c[place]:.5g}")
    return "\n".join(lines)


def _trims(name, code):
    return "\n".join(f"rt{bit}_{name} {'high' if value else '0'} trim{bit}_{name} 1k"
                     for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)))


def column_probes(pixels):
    """Saved vectors of a column transient, by the names that the readers use."""
    probes = {"vbpc_foot": "v(vbpc0)", "vcpc_foot": "v(vcpc0)", "rail_foot": "v(rail0)",
              "bias_current": "i(vbias)"}
    top = max(pixel.position for pixel in pixels)
    probes.update({"vbpc_top": f"v(vbpc{top})", "vcpc_top": f"v(vcpc{top})",
                   "rail_top": f"v(rail{top})"})
    for pixel in pixels:
        name = pixel.name
        probes.update({f"{name}_pd": f"v(pd_{name})", f"{name}_out": f"v(x{name}.xcore.out)",
                       f"{name}_done": f"v(done_{name})", f"{name}_vbp": f"v(x{name}.xcore.vbp)",
                       f"{name}_vcp": f"v(x{name}.xcore.vcp)", f"{name}_supply": f"v(vdda_{name})",
                       f"{name}_current": f"i(vsup_{name})"})
    return probes


def column_deck(corner, header_text, pixels, groups, frames, pixel_file, counter_file,
                reset_length=RESET_LENGTH, stop_level=None, max_step=MAX_STEPS[0]):
    """Transient of the column: a pause, then frames of reset (the sample) and conversion.

    The run starts in the sampling state. In the pause the reference stops
    and two bench PMOS at the foot pull both lines, and through the closed
    hold switches every held node, to vdda. rst then falls and rises again,
    so the first frame samples from held nodes and lines at vdda, as after a
    long pause. The light stays off until the first reset. Reset opens on a
    rising clock edge and rst_n rises on the falling edge after it. With
    stop_level the run ends once the last drawn pixel's pd has fallen below
    it in the last frame.
    """
    vdd, vddd = corner.vdd, corner.vddd
    places = _places(pixels, groups)
    wire = wire_per_pitch(header_text)
    opened = openings(frames, reset_length)
    end = opened[-1] + frames[-1]

    # rst high from the start, low at the end of the pause, then a reset a frame
    rst = [(0.0, vdd), (PULL_STOP, vdd), (PULL_STOP + 1e-9, 0.0)]
    rst_n = [(0.0, 0.0)]
    for index, opening in enumerate(opened):
        start = opening - reset_length
        rst += [(start, 0.0), (start + 1e-9, vdd)]
        if index:
            rst_n += [(start, vddd), (start + 1e-9, 0.0)]
        rst += [(opening, vdd), (opening + 1e-9, 0.0)]
        release = opening + CLOCK_PERIOD / 2
        rst_n += [(release, 0.0), (release + 1e-9, vddd)]
    released = PULL_STOP + 50e-9
    reference = [(0.0, REFERENCE_CURRENT), (PULL_START, REFERENCE_CURRENT), (PULL_START + 1e-9, 0.0),
                 (released, 0.0), (released + 1e-9, REFERENCE_CURRENT)]
    pull = [(0.0, vdd), (PULL_START, vdd), (PULL_START + 1e-9, 0.0), (released, 0.0),
            (released + 1e-9, vdd)]

    groups_text = []
    for index, group in enumerate(groups, 1):
        trips = [(time, vdd * level) for time, level in _trips(group, opened, reset_length)]
        groups_text.append(f"vpdn{index} pdns{index} 0 {_pwl(trips)}\n"
                           f"rpdn{index} pdns{index} pdn{index} 1k\n"
                           f"xload{index} rst pdn{index} vbpc{group.position} vcpc{group.position} "
                           f"rail{group.position} 0 column_load_{group.count}")
    subcircuits = "".join(load_subcircuit(count) for count in sorted({g.count for g in groups}))

    pixels_text = []
    for index, pixel in enumerate(pixels, 1):
        name, place = pixel.name, pixel.position
        pixels_text.append(f"""\
vsup_{name} rail{place} vdda_{name} 0
xd_{name} 0 pd_{name} dantenna w=8u l=8u
iph_{name} pd_{name} 0 {_light(pixel, opened, reset_length, end)}
{_trims(name, pixel.trim_code)}
x{name} vdda_{name} vddd 0 pd_{name} rst rst_n clk vbpc{place} vcpc{place}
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
* charge tolerance keeps the steps into a trip short, and 1e14 ohm gives the
* held nodes and the deselected drains, which float, a path to ground.
.options chgtol=1e-15 rshunt=1e14

* supplies, vdda entering the rail at the column's foot
vdd rail0 0 {vdd}
vddd vddd 0 {vddd}
vhigh high 0 {vdd}

* bench reference from its own supply, 32 copies of the pixel benches' NMOS
* mirror, its input off during the pause
vbench vb 0 {vdd}
iin vb rd {_pwl(reference)}
xr1 rd rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
xr2 iref rd 0 0 sg13_hv_nmos w=128u l=10u ng=32

* column_bias at the foot, sampling while rst is high
vbias rail0 supply_bias 0
xbias iref rst vbpc0 vcpc0 supply_bias 0 column_bias

* bench pull-ups of the lines, on only in the pause
vpull pulls 0 {_pwl(pull)}
rpull pulls pullg 1k
xpullb vbpc0 pullg rail0 rail0 sg13_hv_pmos w=20u l=0.5u
xpullc vcpc0 pullg rail0 rail0 sg13_hv_pmos w=20u l=0.5u

* rail and bias lines
{_wires(places, wire)}

* controls through 1 kOhm with 1 ns edges
vclk ck 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk ck clk 1k
vrst rs 0 {_pwl(rst)}
rrst rs rst 1k
vrstn rn 0 {_pwl(rst_n)}
rrstn rn rst_n 1k

* load groups
{subcircuits}
{chr(10).join(groups_text)}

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


def column_trip_deck(corner, header_text, pixels, groups):
    """DC of the column in its sampling state, then a sweep of each drawn pixel's pd.

    Each drawn pixel is core_col with smp held high, so that it stays on the
    lines. The operating point gives the settled lines and held nodes. Each
    sweep turns one pixel's reset device off and drives its pd through 1 kOhm,
    with the latch held cleared as the comparator's load.
    """
    vdd = corner.vdd
    places = _places(pixels, groups)
    wire = wire_per_pitch(header_text)
    parts, sweeps, settled = [], [], []
    for pixel in pixels:
        name, place = pixel.name, pixel.position
        parts.append(f"""\
xd_{name} 0 pd_{name} dantenna w=8u l=8u
vrp_{name} rps_{name} 0 {{{vdd}*(1 - on_{name})}}
rrp_{name} rps_{name} rstpd_{name} 1k
vin_{name} in_{name} 0 0.8
rin_{name} in_{name} pd_{name} {{1e3 + (1 - on_{name})*1e12}}
{_trims(name, pixel.trim_code)}
x{name} pd_{name} rstpd_{name} latch smp vbpc{place} vcpc{place}
+ trim4_{name} trim3_{name} trim2_{name} trim1_{name} trim0_{name} done_{name} rail{place} 0 core_col""")
        settled.append(f"""\
let settled_{name}_vbp = v(x{name}.vbp)
let settled_{name}_vcp = v(x{name}.vcp)
let settled_{name}_drop = v(rail0) - v(rail{place})
echo "settled_{name}_vbp = $&settled_{name}_vbp"
echo "settled_{name}_vcp = $&settled_{name}_vcp"
echo "settled_{name}_drop = $&settled_{name}_drop\"""")
        sweeps.append(f"""\
alterparam on_{name}=1
reset
dc vin_{name} 0.45 1.25 5m
meas dc coarse find v(in_{name}) when v(x{name}.out)={vdd / 2} cross=1
let lo = coarse - 0.006
let hi = coarse + 0.006
dc vin_{name} $&lo $&hi 40u
let source = i(vin_{name})
wrdata trip_{name}.txt v(x{name}.out) v(done_{name}) source
alterparam on_{name}=0""")

    groups_text = "\n".join(
        f"xload{index} smp 0 vbpc{group.position} vcpc{group.position} rail{group.position} 0 "
        f"column_load_{group.count}" for index, group in enumerate(groups, 1))
    subcircuits = "".join(load_subcircuit(count) for count in sorted({g.count for g in groups}))
    switches = " ".join(f"on_{pixel.name}=0" for pixel in pixels)
    return f"""* column in its sampling state, trip sweeps
.include {corner.header}
.include {corner.netlist}
.param {switches}
.options method=gear reltol=1e-4

vdd rail0 0 {vdd}
vhigh high 0 {vdd}
{COLUMN_REFERENCE.format(vdd=vdd, current=REFERENCE_CURRENT)}
* smp held high, latches held cleared, through 1 kOhm
vsmp ss 0 {vdd}
rsmp ss smp 1k
rlatch high latch 1k
xbias iref smp vbpc0 vcpc0 rail0 0 column_bias

{_wires(places, wire)}

{subcircuits}
{groups_text}

{chr(10).join(parts)}

.control
set wr_singlescale
op
{chr(10).join(settled)}
{chr(10).join(sweeps)}
.endc
.end
"""


def held_offset(t, held, settled, opening):
    """Held node less its settled value (V) when reset opens."""
    return value_at(t, held, opening) - settled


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


def idle_window(done, period=CLOCK_PERIOD, delay=IDLE_DELAY, periods=IDLE_PERIODS):
    """Whole clock periods from the first rising edge at least delay after done."""
    start = math.ceil((done + delay) / period - 1e-9) * period
    return start, start + periods * period


def worst(values):
    """Largest magnitude of the values."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"values hold NaN or infinity: {values}")
    return float(np.max(np.abs(values)))


# column trim sweeps
