#!/usr/bin/env python3
# Counter bench around the pixel model

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches/logic_bench.sv"
SOURCES = [TESTBENCH, ROOT / "model/pixel_model.sv", ROOT / "rtl/counter.sv"]
FIGURES = ROOT / "tests/cases/pixel_typical.txt"
SEED = 20417
BUILD_LIMIT = 300
RUN_LIMIT = 120

PLUSARG = re.compile(r"^\+(\w+)=([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
FIGURE = re.compile(r"^(checks|failures) = (\d+)$")


class BenchError(Exception):
    pass


def read_figures(path):
    """Model plusargs from a file of +name=value lines, with # comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the model figures: {error}")
    plusargs = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PLUSARG.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: not a +name=value figure: {line}")
        if match.group(1) in names:
            raise BenchError(f"{path}:{number}: {match.group(1)} given twice")
        names.add(match.group(1))
        plusargs.append(line)
    if not plusargs:
        raise BenchError(f"{path}: no figure")
    return plusargs


def read_result(text, source):
    """Checks, failures and failure lines from the simulation's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{source}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if "logic bench done" not in text:
        raise BenchError(f"{source}: the bench did not reach its end")
    if set(figures) != {"checks", "failures"}:
        raise BenchError(f"{source}: figures missing, found {sorted(figures)}")
    if figures["checks"] == 0:
        raise BenchError(f"{source}: no code was checked")
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(failed) != figures["failures"]:
        raise BenchError(f"{source}: {figures['failures']} failures counted, {len(failed)} printed")
    return figures["checks"], figures["failures"], failed


def build(folder):
    """Verilate the bench, the model and the counter into one binary."""
    log = folder / "build.log"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2",
               "--Mdir", str(folder / "obj"), "--top-module", "logic_bench", *map(str, SOURCES)]
    print(f"building in {folder}", file=sys.stderr)
    shutil.rmtree(folder / "obj", ignore_errors=True)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=BUILD_LIMIT)
    except FileNotFoundError as error:
        raise BenchError(f"verilator not found: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"the build took over {BUILD_LIMIT} s, see {log}")
    binary = folder / "obj/Vlogic_bench"
    if result.returncode or not binary.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"the build failed, see {log}\n{tail}")
    return binary


def simulate(binary, folder, plusargs):
    """Run the bench, echo its progress and failures, and keep its output."""
    log = folder / "logic_bench.log"
    command = [str(binary), f"+seed={SEED}", *plusargs]
    print(f"running {binary.name} with seed {SEED} and {len(plusargs)} model figures", file=sys.stderr)
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace")
    killed = threading.Event()

    def kill():
        killed.set()
        process.kill()

    timer = threading.Timer(RUN_LIMIT, kill)
    timer.start()
    lines = []
    try:
        with open(log, "w") as stream:
            for line in process.stdout:
                stream.write(line)
                lines.append(line)
                if line.startswith(("FAIL ", "  frame ", "  calibration", "frames ", "%")):
                    print(line.rstrip(), file=sys.stderr)
        status = process.wait()
    finally:
        timer.cancel()
    if killed.is_set():
        raise BenchError(f"the run took over {RUN_LIMIT} s, see {log}")
    if status:
        tail = "".join(lines[-20:])
        raise BenchError(f"the run exited with {status}, see {log}\n{tail}")
    return "".join(lines), log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", type=Path, default=FIGURES, help="model figures, +name=value lines")
    arguments = parser.parse_args()

    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    plusargs = read_figures(arguments.figures)
    print(f"model figures from {arguments.figures}", file=sys.stderr)

    binary = build(folder)
    print(f"built in {time.monotonic() - start:.1f} s", file=sys.stderr)

    text, log = simulate(binary, folder, plusargs)
    checks, failures, _ = read_result(text, log)
    print(f"{checks} checks, {failures} failures in {time.monotonic() - start:.1f} s", file=sys.stderr)

    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
