#!/usr/bin/env python3
# Counter through the OpenROAD flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIBS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA_SCRIPT = ROOT / "flow/sta.tcl"

# Sign-off corners, each timed in its own session
CORNERS = {
    "slow": KIT_LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBS / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_TIME_LIMIT = 480
STA_TIME_LIMIT = 300

# Cells placed by hand in the RTL, which synthesis must keep as they are
PLACED_CELLS = {
    "sync_gate": "sg13g2_nor2_1",
    "sync": "sg13g2_dfrbp_1",
    "count_gate": "sg13g2_and2_1",
    "stage0": "sg13g2_dfrbp_1",
    **{f"ripple[{index}].stage": "sg13g2_dfrbp_1" for index in range(1, 8)},
}
# Fifteen cells, or one more where stop | full maps differently
MOST_SYNTH_CELLS = 16
FORBIDDEN_CELLS = re.compile(r"sg13g2_(s?lgcp|dlh[a-z]*|dll[a-z]*)_\d")
PHYSICAL_CELLS = re.compile(r"sg13g2_(fill|decap|antennanp|tiehi|tielo)")

NO_PATH_SLACK = 1e6
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "gating_setup_slack_ns", "gating_hold_slack_ns",
               "unclocked_pins", "unconstrained_endpoints")
# Arcs that OpenSTA may disable. The synchronizer's own clock passes through
# sync_gate and back to its B input through the flip-flop, and OpenSTA breaks
# that loop at sync_gate's B input. Any other broken loop would hide paths.
DISABLED_REASONS = {"timing_enable_preset_clear_arcs"}
BROKEN_LOOPS = {("sync_gate", "B", "Y")}
CHECK_SETUP_COUNTS = {
    "unclocked": re.compile(r"^Warning: There (?:are|is) (\d+) unclocked register/latch pins?\.$"),
    "unconstrained": re.compile(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$"),
}


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, folder, log, limit, env=None):
    """Run one tool, its output in log, and fail on any error."""
    print(f"running {' '.join(str(part) for part in command)}", file=sys.stderr)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=limit)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} not found: {error}")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {limit} s, see {log}")
    if result.returncode:
        tail = "\n".join(read_text(log).splitlines()[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return read_text(log)


def parse_netlist(text):
    """Cell and pin nets of every kit cell instance in a flat Verilog netlist."""
    instances = {}
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
    for match in pattern.finditer(text):
        cell, name, body = match.groups()
        pins = {pin: net.strip().lstrip("\\").strip()
                for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances[name] = (cell, pins)
    return instances


def stage_name(index):
    return "stage0" if index == 0 else f"ripple[{index}].stage"


def check_synthesis(text):
    """Logic cells of the synthesized netlist, with the hand-placed ones kept as drawn."""
    instances = {name: entry for name, entry in parse_netlist(text).items()
                 if not PHYSICAL_CELLS.match(entry[0])}
    if not instances:
        raise FlowError("the synthesized netlist holds no kit cell")
    for name, cell in PLACED_CELLS.items():
        if name not in instances or instances[name][0] != cell:
            found = instances[name][0] if name in instances else "missing"
            raise FlowError(f"synthesis changed {name}: {found} in place of {cell}")
    forbidden = sorted(name for name, (cell, _) in instances.items() if FORBIDDEN_CELLS.match(cell))
    if forbidden:
        raise FlowError(f"latch or latch-based clock gate in the netlist: {', '.join(forbidden)}")
    if len(instances) > MOST_SYNTH_CELLS:
        raise FlowError(f"{len(instances)} logic cells after synthesis, at most {MOST_SYNTH_CELLS} expected")

    # Clock paths straight from gate to flip-flop, with nothing in between
    pins = {name: instances[name][1] for name in PLACED_CELLS}
    wanted = [
        ("count_gate", "A", "clk"), ("sync_gate", "A", "clk"),
        ("count_gate", "B", pins["sync"].get("Q_N")), ("sync_gate", "B", pins["sync"].get("Q")),
        ("sync", "CLK", pins["sync_gate"].get("Y")), ("stage0", "CLK", pins["count_gate"].get("X")),
    ]
    for index in range(8):
        stage = stage_name(index)
        wanted += [(stage, "D", pins[stage].get("Q_N")), (stage, "RESET_B", "rst_n")]
        if index:
            wanted.append((stage, "CLK", pins[stage_name(index - 1)].get("Q_N")))
    wanted.append(("sync", "RESET_B", "rst_n"))
    for name, pin, net in wanted:
        if net is None or pins[name].get(pin) != net:
            raise FlowError(f"{name}/{pin} is on {pins[name].get(pin)}, not on {net}")
    return {name: cell for name, (cell, _) in instances.items()}


def count_final(text):
    """Cells of the final netlist by kind, fill and taps left out."""
    instances = parse_netlist(text)
    for name in PLACED_CELLS:
        if name not in instances:
            raise FlowError(f"{name} is missing from the final netlist")
    return Counter(cell for cell, _ in instances.values() if not PHYSICAL_CELLS.match(cell))


def read_route(log, drc_report):
    """Routing violations that the detailed router left, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log has no violation count")
    violations = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", drc_report, re.MULTILINE))
    if listed != violations:
        raise FlowError(f"the routing log gives {violations} violations and its report lists {listed}")
    return violations


def read_antennas(log, antenna_report):
    """Antenna violations of the final check after routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the routing log has no antenna check")
    violations = int(nets[-1])
    if (violations > 0) != bool(antenna_report.strip()):
        raise FlowError(f"the antenna report does not match {violations} violating nets")
    return violations


def read_timing(text, corner):
    """Figures that flow/sta.tcl printed for one corner."""
    if f"timing done at {corner}" not in text:
        raise FlowError(f"timing at {corner} did not reach its end")
    figures = {}
    for match in re.finditer(r"^figure (\w+) = (\S+)$", text, re.MULTILINE):
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice at {corner}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} at {corner} is not a number: {value}")
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing at {corner} lacks {', '.join(missing)}")

    # OpenSTA gives an infinite slack when nothing is timed
    for name, value in figures.items():
        if name.endswith("_slack_ns") and not abs(value) < NO_PATH_SLACK:
            raise FlowError(f"{name} at {corner} is {value}: no path was timed")
    return figures


def read_check_setup(text):
    """Unclocked pins and unconstrained endpoints from check_setup -verbose."""
    counts = {name: 0 for name in CHECK_SETUP_COUNTS}
    for line in text.splitlines():
        if not line.startswith("Warning"):
            continue
        for name, pattern in CHECK_SETUP_COUNTS.items():
            match = pattern.match(line.strip())
            if match:
                counts[name] = int(match.group(1))
                break
        else:
            raise FlowError(f"check_setup: {line.strip()}")
    return counts["unclocked"], counts["unconstrained"]


def check_annotation(text):
    """Fail unless every driver carries extracted parasitics."""
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", text, re.MULTILINE)
    if sorted(kind for _, kind in counts) != ["partially unannotated", "unannotated"]:
        raise FlowError("the parasitic annotation report cannot be read")
    missing = sum(int(count) for count, _ in counts)
    if missing:
        raise FlowError(f"{missing} drivers lack parasitics")


def check_disabled_edges(text):
    """Fail on an arc disabled for any reason but the expected ones."""
    loops = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise FlowError(f"disabled edges: cannot read '{line.strip()}'")
        instance, source, target, reason = fields
        if reason == "loop" and (instance, source, target) in BROKEN_LOOPS:
            loops.add((instance, source, target))
        elif reason not in DISABLED_REASONS:
            raise FlowError(f"disabled edge {instance} {source} -> {target}: {reason}")
    return len(loops)


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no value to take the worst of")
    return min(values)


def run_flow(folder):
    env = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "FLOW_HOME": str(FLOW_HOME)}
    for part in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(folder / part, ignore_errors=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={CORES}"]
    started = time.monotonic()
    run(command, folder, folder / "flow.log", FLOW_TIME_LIMIT, env)
    return time.monotonic() - started


def run_timing(folder, results, corner, library):
    reports = folder / "timing"
    reports.mkdir(exist_ok=True)
    env = {**os.environ, "COUNTER_CORNER": corner, "COUNTER_LIB": str(library),
           "COUNTER_ODB": str(results / "6_final.odb"), "COUNTER_SPEF": str(results / "6_final.spef"),
           "COUNTER_SDC": str(SDC), "COUNTER_REPORTS": str(reports)}
    for path in (results / "6_final.odb", results / "6_final.spef", library):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder,
               reports / f"sta_{corner}.log", STA_TIME_LIMIT, env)
    figures = read_timing(text, corner)
    unclocked, unconstrained = read_check_setup(read_text(reports / f"check_setup_{corner}.rpt"))
    if unclocked != figures["unclocked_pins"] or unconstrained != figures["unconstrained_endpoints"]:
        raise FlowError(f"check_setup at {corner} gives {unclocked} unclocked and {unconstrained} "
                        f"unconstrained, the own count {figures['unclocked_pins']:.0f} and "
                        f"{figures['unconstrained_endpoints']:.0f}")
    check_disabled_edges(read_text(reports / f"disabled_edges_{corner}.rpt"))
    check_annotation(read_text(reports / f"parasitics_{corner}.rpt"))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, help="work folder")
    arguments = parser.parse_args()
    folder = (arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (CONFIG, SDC, STA_SCRIPT, FLOW_HOME / "Makefile"):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # Place and route
    print(f"flow in {folder}", file=sys.stderr)
    seconds = run_flow(folder)
    print(f"flow done in {seconds:.0f} s", file=sys.stderr)
    design = "ihp-sg13g2/counter/base"
    results, logs, reports = (folder / part / design for part in ("results", "logs", "reports"))

    # Synthesis kept the hand-placed cells
    synthesized = check_synthesis(read_text(results / "1_2_yosys.v"))
    final = count_final(read_text(results / "6_final.v"))
    print("synthesis: " + ", ".join(f"{count} {cell}" for cell, count in
                                     sorted(Counter(synthesized.values()).items())), file=sys.stderr)
    print("final: " + ", ".join(f"{count} {cell}" for cell, count in sorted(final.items())), file=sys.stderr)

    # Routing and antenna violations
    route_log = read_text(logs / "5_2_route.log")
    routing = read_route(route_log, read_text(reports / "5_route_drc.rpt"))
    antennas = read_antennas(route_log, read_text(reports / "drt_antennas.log"))

    # Each corner timed alone
    timing = {corner: run_timing(folder, results, corner, library) for corner, library in CORNERS.items()}
    for corner, figures in timing.items():
        print(f"{corner}: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()),
              file=sys.stderr)

    def worst_of(name):
        return worst(figures[name] for figures in timing.values())

    print(f"violations = {routing + antennas}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {worst_of('setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst_of('hold_slack_ns'):.4f}")
    print(f"gating_setup_slack_ns = {worst_of('gating_setup_slack_ns'):.4f}")
    print(f"gating_hold_slack_ns = {worst_of('gating_hold_slack_ns'):.4f}")
    print(f"unclocked_endpoints = {max(figures['unclocked_pins'] for figures in timing.values()):.0f}")
    print(f"unconstrained_endpoints = "
          f"{max(figures['unconstrained_endpoints'] for figures in timing.values()):.0f}")
    print(f"synth_cells = {len(synthesized)}")
    print(f"final_cells = {sum(final.values())}")
    print(f"flow_seconds = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
