#!/usr/bin/env python3
# Counter reset test in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELL_MODELS = [CELLS / "verilog/sg13g2_stdcell.v", CELLS / "verilog/sg13g2_udp.v"]
TESTBENCH = ROOT / "benches/logic_reset_tb.sv"
SYNTH_SCRIPT = ROOT / "rtl/synth.tcl"
RTL = ROOT / "rtl/counter.sv"
TIME_LIMIT = 300

FIGURE = re.compile(r"^(unknown_outputs|checks) = (\d+)$")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Run one tool in folder, its output in log_name, and fail on any error."""
    log = folder / log_name
    print(f"running {' '.join(str(part) for part in command)}", file=sys.stderr)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    env={**os.environ, "PDK_ROOT": str(PDK_ROOT)}, timeout=TIME_LIMIT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIME_LIMIT} s, see {log}")
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def read_result(text, source):
    """Unknown bits and checks from one simulation log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{source}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if "reset test done" not in text:
        raise BenchError(f"{source}: the test did not reach its end")
    if set(figures) != {"unknown_outputs", "checks"}:
        raise BenchError(f"{source}: figures missing, found {sorted(figures)}")
    if figures["checks"] == 0:
        raise BenchError(f"{source}: no output was checked")
    return figures["unknown_outputs"], figures["checks"]


def simulate(folder, sources, name):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder, f"{name}_compile.log")
    text = run(["vvp", "-n", str(image)], folder, f"{name}.log")
    return read_result(text, folder / f"{name}.log")


def gate_netlist(folder, rtl):
    """Map the RTL with the project's own synthesis script, as Verilog."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rtl").mkdir(exist_ok=True)
    (folder / "build").mkdir(exist_ok=True)
    shutil.copy(rtl, folder / "rtl/counter.sv")
    run(["yosys", "-q", "-c", str(SYNTH_SCRIPT)], folder, "synth.log")
    run(["yosys", "-q", "-p", "read_json build/counter_gates.json; write_verilog -noattr gates.v"],
        folder, "write_verilog.log")
    return folder / "gates.v"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL, help="counter RTL under test")
    parser.add_argument("--folder", type=Path, help="work folder")
    arguments = parser.parse_args()

    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_reset")
    folder = folder.resolve()
    rtl = arguments.rtl.resolve()
    missing = [path for path in [rtl, TESTBENCH, SYNTH_SCRIPT, *CELL_MODELS] if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(map(str, missing))}")

    # Behavioural branch
    print(f"RTL run on {rtl}", file=sys.stderr)
    rtl_unknown, rtl_checks = simulate(folder / "rtl_run", [TESTBENCH, rtl], "rtl")
    print(f"RTL: {rtl_unknown} unknown of {rtl_checks} bits", file=sys.stderr)

    # Gate netlist with the kit's cell models
    print("gate run on the mapped netlist", file=sys.stderr)
    gates = gate_netlist(folder / "gate_run", rtl)
    gate_unknown, gate_checks = simulate(folder / "gate_run", [TESTBENCH, gates, *CELL_MODELS], "gates")
    print(f"gates: {gate_unknown} unknown of {gate_checks} bits", file=sys.stderr)

    print(f"rtl_unknown_outputs = {rtl_unknown}")
    print(f"gate_unknown_outputs = {gate_unknown}")
    print(f"unknown_outputs = {rtl_unknown + gate_unknown}")
    print(f"checks = {rtl_checks + gate_checks}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
