# Whole-pixel transients shared by the conversion, model and sweep benches

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from balpix import MeasurementError
from balpix.bench import run_ngspice, write_spiceinit
from balpix.decks import CLOCK_PERIOD, RESET_LENGTH, ROOT, REFERENCE, trim_bits, trip_points
from balpix.measure import (binary_code, crossing_time, discharge_capacitance, mean_along,
                            trip_delay, value_at)
from balpix.spicedata import read_wrdata

FCLK = 1 / CLOCK_PERIOD
TEST_CURRENT = 30e-9
# The first frame opens after 2 us of reset from an operating point with the
# supplies on. A supply ramp from 0 V stalled the simulator or crawled at
# 1e-20 s steps at random (tt and ff_hot alike, once the reset device was
# widened), so the ramp is left to the power and idle decks.
RAMP = 2e-6

# The whole-pixel transient crawled at 0.1 ps steps during a supply ramp at
# ff_hot, with x1 and vcp moving fastest. 0.01 fF on every node gives the
# models' internal nodes some capacitance.
OPTIONS = ".options method=gear reltol=1e-4 cshunt=1e-17"
NODES = {"pd": "pd", "done": "done", "stop": "xpix.stop", "vbp": "xpix.xcore.vbp",
         **{f"q{bit}": f"q{bit}" for bit in range(8)}}
BLOCK_NODES = {**NODES, "stop": "stop", "vbp": "xcore.vbp"}

# The model's block runs wire core, level shifter and counter in the bench, as
# pixel does with its wire estimates, so that a slip in pixel's own wiring
# shows as a difference between the model and the whole pixel.
BLOCKS = """xcore pd rst rst iref trim4 trim3 trim2 trim1 trim0 done vdda 0 core
xshift done stop vdda vddd 0 level_shifter
xcount clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 counter
cw_done done 0 2f
cw_stop stop 0 1f
cw_clk clk 0 10f"""
PIXEL = """xpix vdda vddd 0 pd rst rst_n clk iref trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 done pixel"""


def first_window(code, v_pd0, vtrip):
    """First frame in whole clock periods, ending before pd falls below 0.3 V.

    The junction is forward biased below ground, where the diode model
    stalls the simulator, so a bright frame is not left to run on.
    """
    periods = math.floor(code * (v_pd0 - 0.3) / (v_pd0 - vtrip))
    return max(periods, code + 2) * CLOCK_PERIOD


def pixel_deck(corner, counter, trim_code, current, frames, stop_level, blocks=False,
               reset_length=RESET_LENGTH):
    """Supplies on with rst high, then frames of reset and conversion.

    frames lists the conversion windows in whole clock periods. Reset opens
    on a rising clock edge (the clock is high from 0 to 50 ns of each
    period) and rst_n rises on the falling edge after it, so the opening
    edge is not counted. Each later frame starts with a reset of reset_length. The
    last frame stops once pd has fallen below stop_level, well after the trip.
    current is the photocurrent (A) of every frame, or a list with one for
    each frame, which steps with 1 ns edges as each reset starts. With
    blocks, the bench wires the blocks itself in place of pixel.
    """
    vdd, vddd = corner.vdd, corner.vddd
    openings = [RAMP]
    for window in frames[:-1]:
        openings.append(openings[-1] + window + reset_length)
    stop_time = openings[-1] + frames[-1]

    # rst is high from the start and again at each frame's end
    rst = [(0, vdd)]
    rst_n = [(0, 0)]
    for index, opening in enumerate(openings):
        if index:
            start = opening - reset_length
            rst += [(start, 0), (start + 1e-9, vdd)]
            rst_n += [(start, vddd), (start + 1e-9, 0)]
        rst += [(opening, vdd), (opening + 1e-9, 0)]
        release = opening + CLOCK_PERIOD / 2
        rst_n += [(release, 0), (release + 1e-9, vddd)]

    # Step the photocurrent as each reset starts
    currents = list(current) if isinstance(current, (list, tuple)) else [current] * len(frames)
    if len(currents) != len(frames):
        raise ValueError(f"{len(currents)} photocurrents for {len(frames)} frames")
    steps = [(0, currents[0])]
    for opening, before, after in zip(openings[1:], currents, currents[1:]):
        start = opening - reset_length
        steps += [(start, before), (start + 1e-9, after)]
    photocurrent = (f"{currents[0]:.6g}" if len(set(currents)) == 1
                    else "pwl(" + " ".join(f"{t:.10g} {i:.6g}" for t, i in steps) + ")")

    probes = " ".join(f"v({node})" for node in (BLOCK_NODES if blocks else NODES).values())
    pwl = lambda points: " ".join(f"{t:.10g} {v:.6g}" for t, v in points)
    trims = "\n".join(
        f"vt{bit} s{bit} 0 {vdd * value}\nrt{bit} s{bit} trim{bit} 1k"
        for bit, value in zip((4, 3, 2, 1, 0), trim_bits(trim_code)))
    deck = f"""* whole-pixel conversion
.include {corner.header}
.include {corner.netlist}
{"" if blocks else f".include {ROOT}/circuits/pixel.sp"}
.include {counter}
{OPTIONS}

* supplies on, rst high
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
{REFERENCE.format(vdd=vdd)}
* photodiode, 8 x 8 um junction and photocurrent
xd 0 pd dantenna w=8u l=8u
iph pd 0 {photocurrent}

* controls through 1 kOhm with 1 ns edges
vclk ck 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk ck clk 1k
vrst rs 0 pwl({pwl(rst)})
rrst rs rst 1k
vrstn rn 0 pwl({pwl(rst_n)})
rrstn rn rst_n 1k
{trims}

{BLOCKS if blocks else PIXEL}

.control
set wr_singlescale
save {probes}
stop when time > {openings[-1]:.6g} when v(pd) < {stop_level:.4g}
tran 2n {stop_time:.6g} 0 5n
wrdata waves.txt {probes}
.endc
.end
"""
    return deck, openings


def simulate(corner, counter, name, trim_code, current, frames, stop_level, blocks=False,
             reset_length=RESET_LENGTH):
    deck, openings = pixel_deck(corner, counter, trim_code, current, frames, stop_level, blocks,
                                reset_length)
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    run_ngspice(folder, name, deck)
    waves = read_wrdata(folder / "waves.txt", list(BLOCK_NODES if blocks else NODES))
    return waves, openings


def dark_curve(corner):
    """Current (A) that pd's junction and reset device draw against pd's voltage, rst low."""
    deck = f"""* dark current of pd
.include {corner.header}
.include {corner.netlist}
{OPTIONS}
vdd vdda 0 {corner.vdd}
vrst rst 0 0
vpd pd 0 1
xd 0 pd dantenna w=8u l=8u
xreset pd rst vdda 0 pd_reset
.control
set wr_singlescale
dc vpd 0.3 {corner.vdd - 0.2:.4g} 10m
let dark = -i(vpd)
wrdata dark.txt dark
.endc
.end
"""
    run_ngspice(corner.folder, "dark", deck)
    curve = read_wrdata(corner.folder / "dark.txt", ["dark"])
    return curve["x"], curve["dark"]


def counter_view(corner):
    """The d_cosim counter with the project root written in."""
    if not (ROOT / "circuits/pixel.sp").is_file():
        raise MeasurementError(f"{ROOT} is not the project's root; start the bench there")
    library = ROOT / "build/counter_cosim.so"
    if not library.is_file():
        raise MeasurementError(f"missing {library}; run make logic")
    text = (ROOT / "circuits/counter_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    path = corner.folder / "counter_cosim.sp"
    path.write_text(text)
    return path


def read_discharge(t, pd, read_at, vtrip, current, dark_v, dark_i):
    """V_PD0 (V) at read_at, the Vtrip crossing (s), the mean dark current (A) up to it, and
    C_D (F) from the discharge by the current (A) plus that dark current."""
    v_pd0 = value_at(t, pd, read_at)
    tripped = crossing_time(t, pd, vtrip, "falling", read_at)
    dark = mean_along(t, pd, dark_v, dark_i, read_at, tripped)
    c_d = discharge_capacitance(t, pd, current + dark, read_at, vtrip)
    return v_pd0, tripped, dark, c_d


def measure_cd(corner, counter, trim_code, vtrip, dark_v, dark_i):
    """V_PD0 (V), C_D (F) and mean dark current (A) of one frame under the test current."""
    waves, openings = simulate(corner, counter, f"cd_trim{trim_code}", trim_code, TEST_CURRENT,
                               [100 * CLOCK_PERIOD], vtrip - 0.2)
    v_pd0, _, dark, c_d = read_discharge(waves["x"], waves["pd"], openings[0] + 2e-9, vtrip,
                                         TEST_CURRENT, dark_v, dark_i)
    return v_pd0, c_d, dark


def convert(corner, counter, name, trim_code, photocurrent, frames, vtrip, dark_v, dark_i,
            reset_length=RESET_LENGTH):
    """Code and figures of the last of the frames."""
    vdd = corner.vdd
    last = photocurrent[-1] if isinstance(photocurrent, (list, tuple)) else photocurrent
    waves, openings = simulate(corner, counter, name, trim_code, photocurrent, frames, vtrip - 0.2,
                               reset_length=reset_length)
    t, pd, opened = waves["x"], waves["pd"], openings[-1]
    read_at = opened + 2e-9
    done_at = crossing_time(t, waves["done"], vdd / 2, "rising", after=read_at)

    # Bias recovery: last time vbp is 10 mV away from its value before the trip
    vbp_final = value_at(t, waves["vbp"], done_at - 100e-9)
    away = (t > opened) & (t < done_at - 100e-9) & (np.abs(waves["vbp"] - vbp_final) > 0.01)

    tripped = crossing_time(t, pd, vtrip, "falling", read_at)
    return {
        "code": binary_code([waves[f"q{bit}"][-1] for bit in range(8)], corner.vddd),
        "v_pd0": value_at(t, pd, read_at),
        "current": last + mean_along(t, pd, dark_v, dark_i, read_at, tripped),
        "photocurrent": last,
        "crossing": tripped - opened,
        "delay": trip_delay(t, pd, waves["done"], vtrip, vdd, after=read_at),
        "stop_reset": value_at(t, waves["stop"], opened - reset_length / 2),
        "stop_done": value_at(t, waves["stop"], done_at + 20e-9),
        "recovery": t[away][-1] - opened if np.any(away) else 0.0,
    }


def reset_deck(corner, header, trim_code, photocurrent, start, stop_level=None):
    """core with the photodiode, rst_pd pulsed from pd at 0.3 V, latch held cleared.

    With stop_level the run goes on until pd has fallen below it.
    """
    vdd = corner.vdd
    opening = start + RESET_LENGTH
    rst = [(0, 0), (start, 0), (start + 1e-9, vdd), (opening, vdd), (opening + 1e-9, 0)]
    points = " ".join(f"{t:.10g} {v:.6g}" for t, v in rst)
    trims = "\n".join(f"vt{bit} s{bit} 0 {vdd * value}\nrt{bit} s{bit} trim{bit} 1k"
                      for bit, value in zip((4, 3, 2, 1, 0), trim_bits(trim_code)))
    if stop_level is None:
        run = f"tran 0.5n {opening + 10e-9:.6g} 0 2n"
    else:
        run = (f"stop when time > {opening:.6g} when v(pd) < {stop_level:.4g}\n"
               f"tran 0.5n {opening + 30e-6:.6g} 0 5n")
    return f"""* soft reset level of pd
.include {header}
.include {corner.netlist}
{OPTIONS}
vdd vdda 0 {vdd}
{REFERENCE.format(vdd=vdd)}
* photodiode, 8 x 8 um junction and photocurrent
xd 0 pd dantenna w=8u l=8u
iph pd 0 {photocurrent:.6g}

* rst_pd pulsed through 1 kOhm with 1 ns edges, the latch held cleared
vrst rs 0 pwl({points})
rrst rs rst_pd 1k
vlatch rl 0 {vdd}
rlatch rl rst_latch 1k
{trims}

xcore pd rst_pd rst_latch iref trim4 trim3 trim2 trim1 trim0 done vdda 0 core

* The previous frame ends with pd near 0.3 V, and a soft reset keeps part of it
.ic v(pd)=0.3

.control
set wr_singlescale
save v(pd)
{run}
wrdata reset.txt v(pd)
.endc
.end
"""


def _reset_run(corner, name, trim_code, photocurrent, header, stop_level=None):
    start = 2e-9
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    deck = reset_deck(corner, header or corner.header, trim_code, photocurrent, start, stop_level)
    run_ngspice(folder, name, deck)
    waves = read_wrdata(folder / "reset.txt", ["pd"])
    return waves["x"], waves["pd"], start + RESET_LENGTH + 2e-9


def reset_level(corner, name, trim_code, photocurrent, header=None):
    """V_PD0 (V) of core under a photocurrent (A), read 2 ns after rst_pd starts to fall."""
    t, pd, read_at = _reset_run(corner, name, trim_code, photocurrent, header)
    return value_at(t, pd, read_at)


def reset_charge(corner, name, trim_code, photocurrent, vtrip, dark_v, dark_i, header=None):
    """V_PD0 (V) and C_D (F) of core, pd discharged by the photocurrent (A) through vtrip.

    Only pd's own load counts in C_D, so core without the level shifter and
    the counter gives the whole pixel's.
    """
    t, pd, read_at = _reset_run(corner, name, trim_code, photocurrent, header, vtrip - 0.05)
    v_pd0, _, _, c_d = read_discharge(t, pd, read_at, vtrip, photocurrent, dark_v, dark_i)
    return v_pd0, c_d


def single_frame(corner, counter, name, trim_code, photocurrent, window, vtrip, dark_v, dark_i):
    """V_PD0 (V), crossing and delay to stop (s), mean dark current (A) and C_D (F) of one frame.

    The frame is the first after the start, on the blocks wired by the
    bench. The delay runs from pd's Vtrip crossing to stop, so it carries the
    level shifter and the counter's load.
    """
    waves, openings = simulate(corner, counter, name, trim_code, photocurrent, [window],
                               vtrip - 0.1, blocks=True)
    t, pd = waves["x"], waves["pd"]
    read_at = openings[0] + 2e-9
    v_pd0, tripped, dark, c_d = read_discharge(t, pd, read_at, vtrip, photocurrent, dark_v, dark_i)
    return {
        "v_pd0": v_pd0,
        "crossing": tripped - openings[0],
        "delay": trip_delay(t, pd, waves["stop"], vtrip, corner.vddd, after=read_at),
        "dark": dark,
        "c_d": c_d,
    }


def pixel_setup(corner, counter, trim_code, workers):
    """Vtrip (V), pd's dark curve, and V_PD0 (V), C_D (F) and dark current (A) at one trim code."""
    with ThreadPoolExecutor(workers) as pool:
        trip_run = pool.submit(trip_points, corner.folder, "vtrip", corner.header, corner.netlist,
                               corner.vdd, [trim_code])
        dark_v, dark_i = dark_curve(corner)
        (vtrip,), source = trip_run.result()
    v_pd0, c_d, dark = measure_cd(corner, counter, trim_code, vtrip, dark_v, dark_i)
    return {"vtrip": vtrip, "source": source, "dark_v": dark_v, "dark_i": dark_i, "v_pd0": v_pd0,
            "c_d": c_d, "dark": dark}
