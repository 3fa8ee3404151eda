# Counter views in ngspice

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

PORTS = "clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd vss"
VDDD = 1.2
PERIOD = 100
EDGE = 1
RESET = 200
SETTLE = 40
HOLD_EDGES = 3


@pytest.fixture(scope="module")
def built():
    print("building build/counter_cosim.so and build/counter_gates.sp")
    subprocess.run(["make", "build/counter_cosim.so", "build/counter_gates.sp"], cwd=ROOT, check=True)
    return ROOT / "build"


def schedule(frames):
    """Control edges and (time, expected code) checks, in ns, for frames of counted edges.

    The clock rises at every multiple of PERIOD. Each frame opens with stop high
    inside the reset, releases rst_n on a falling clock edge, and asserts stop in
    the low phase after the last edge it counts. A frame of None never stops.
    """
    rst_n = [(0, 0)]
    stop = [(0, 1)]
    checks = []
    start = 0
    for index, edges in enumerate(frames):
        if index:
            rst_n.append((start, 0))
        checks.append((start + RESET // 2, 0))
        stop.append((start + RESET // 2, 0))
        release = -(-(start + RESET - PERIOD // 2) // PERIOD) * PERIOD + PERIOD // 2
        rst_n.append((release, 1))
        first = release + PERIOD // 2
        counted = 300 if edges is None else edges
        for edge in range(1, counted + 1):
            checks.append((first + (edge - 1) * PERIOD + SETTLE, min(edge, 255)))
        last = first + (counted - 1) * PERIOD
        if edges is not None:
            stop.append((last + 3 * PERIOD // 4, 1))
            for extra in range(1, HOLD_EDGES + 1):
                checks.append((last + extra * PERIOD + SETTLE, edges))
        start = last + HOLD_EDGES * PERIOD + PERIOD // 2
    return rst_n, stop, checks, start


def pwl(name, events):
    points = ["0 0" if events[0][1] == 0 else "0 {vddd}"]
    level = events[0][1]
    for time, value in events[1:]:
        if value == level:
            continue
        before = "0" if level == 0 else "{vddd}"
        after = "0" if value == 0 else "{vddd}"
        points.append(f"{time}n {before} {time + EDGE}n {after}")
        level = value
    return f"v{name} {name}_source 0 pwl({' '.join(points)})\nr{name} {name}_source {name} 1k\n"


def deck(title, header, rst_n, stop, end, step):
    return f"""* {title}
{header}
.param vddd={VDDD}
vdd vddd 0 {{vddd}}
vclk clk_source 0 pulse(0 {{vddd}} 0 {EDGE}n {EDGE}n {PERIOD // 2 - EDGE}n {PERIOD}n)
rclk clk_source clk 1k
{pwl("rst_n", rst_n)}{pwl("stop", stop)}
xcounter clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 counter
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.control
set num_threads=1
tran {step} {end}n
set wr_singlescale
set wr_vecnames
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
"""


def simulate(folder, text):
    (folder / "counter.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "-o", "counter.log", "counter.sp"], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=900)
    log = (folder / "counter.log").read_text(errors="replace")
    assert result.returncode == 0, log[-3000:]
    assert (folder / "q.txt").exists(), log[-3000:]
    data = np.loadtxt(folder / "q.txt", skiprows=1)
    return data[:, 0], data[:, 1:]


def codes_at(time, levels, times):
    bits = np.array([np.interp(times, time, levels[:, bit]) > VDDD / 2 for bit in range(8)])
    return (bits.T * (1 << np.arange(8))).sum(axis=1)


def check_codes(view, time, levels, checks):
    times = np.array([check[0] for check in checks]) * 1e-9
    expected = np.array([check[1] for check in checks])
    codes = codes_at(time, levels, times)
    for moment, code, want in zip(times, codes, expected):
        if code != want:
            print(f"{view}: q = {code} at {moment * 1e9:.0f} ns, expected {want}")
    print(f"{view}: {np.sum(codes == expected)} of {len(checks)} checks pass, "
          f"last q = {codes[-1]}, expected {expected[-1]}")
    assert np.array_equal(codes, expected)


def cosim_header(folder):
    # Replace $ROOT as signoff does, so that d_cosim gets an absolute path
    text = (ROOT / "circuits/counter_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "counter_cosim.sp").write_text(text)
    return ".include counter_cosim.sp"


def gates_header(folder, netlist):
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return (".lib cornerMOSlv.lib mos_tt\n"
            f".include {KIT_SPICE}\n"
            f".include {netlist}\n"
            ".temp 27\n"
            ".options method=gear reltol=1e-4")


# Subcircuit ports and cells

def subcircuit_ports(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "counter"]:
            return " ".join(words[2:])
    return None


def test_ports(built):
    for path in (ROOT / "circuits/counter_cosim.sp", built / "counter_gates.sp"):
        ports = subcircuit_ports(path)
        print(f"{path.relative_to(ROOT)}: counter {ports}")
        assert ports == PORTS


def test_gate_cells(built):
    kit = {}
    for line in KIT_SPICE.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            kit[words[1]] = len(words) - 2
    instances = [line.split() for line in (built / "counter_gates.sp").read_text().splitlines()
                 if line.startswith("x")]
    kinds = [words[-1] for words in instances]
    print(f"gate netlist: {len(instances)} cells, {len(set(kinds))} kinds, "
          f"{kinds.count('sg13g2_lgcp_1')} sg13g2_lgcp_1")
    assert kinds.count("sg13g2_lgcp_1") == 1
    for words in instances:
        assert words[-1] in kit, f"{words[-1]} is not a kit cell"
        assert len(words) - 2 == kit[words[-1]], f"{words[0]} has the wrong pin count"
        assert words[-3:-1] == ["vddd", "vss"]


# Counting in both views

def test_cosim_count(built, tmp_path):
    rst_n, stop, checks, end = schedule([37, 12])
    print("d_cosim: count 37, stop, reset with stop high, count 12, stop")
    time, levels = simulate(tmp_path, deck("counter d_cosim count", cosim_header(tmp_path),
                                           rst_n, stop, end, "1n"))
    check_codes("d_cosim count", time, levels, checks)


def test_cosim_saturation(built, tmp_path):
    rst_n, stop, checks, end = schedule([None])
    print("d_cosim: 300 edges with no stop")
    time, levels = simulate(tmp_path, deck("counter d_cosim saturation", cosim_header(tmp_path),
                                           rst_n, stop, end, "1n"))
    check_codes("d_cosim saturation", time, levels, checks)


def test_gates_count(built, tmp_path):
    rst_n, stop, checks, end = schedule([7, 4])
    print(f"gate netlist at tt, {VDDD} V: count 7, stop, reset with stop high, count 4, stop "
          f"({end / 1e3:.2f} us)")
    header = gates_header(tmp_path, built / "counter_gates.sp")
    time, levels = simulate(tmp_path, deck("counter gate netlist count", header, rst_n, stop, end,
                                           "10n"))
    check_codes("gate netlist count", time, levels, checks)
