# Counter reset test

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
COMMAND = ROOT / "benches/logic_reset.py"

sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402


def run_bench(folder, rtl=None):
    command = [sys.executable, str(COMMAND), "--folder", str(folder / "run")]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    print(result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def patched_counter(folder, patch):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/counter.sv", folder / "rtl/counter.sv")
    with open(CASES / patch) as stream:
        subprocess.run(["patch", "-p1", "-d", str(folder)], stdin=stream, check=True)
    return folder / "rtl/counter.sv"


def test_counter_leaves_no_unknown_output(tmp_path):
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures["rtl_unknown_outputs"] == 0
    assert figures["gate_unknown_outputs"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 2 * 8 * 100


def test_reset_on_the_wrong_edge_fails(tmp_path):
    status, figures = run_bench(tmp_path, patched_counter(tmp_path / "copy", "counter_reset_edge.patch"))
    assert status == 0
    assert figures["rtl_unknown_outputs"] == 8
    assert figures["gate_unknown_outputs"] == 0
    assert figures["unknown_outputs"] == 8


def test_stage_without_reset_fails_on_gates(tmp_path):
    status, figures = run_bench(tmp_path, patched_counter(tmp_path / "copy", "counter_stage_reset_tied.patch"))
    assert status == 0
    assert figures["rtl_unknown_outputs"] == 0
    samples = figures["checks"] // 2 // 8
    assert figures["gate_unknown_outputs"] >= 0.9 * 7 * samples
    assert figures["unknown_outputs"] == figures["gate_unknown_outputs"]


def test_missing_rtl_fails(tmp_path):
    status, figures = run_bench(tmp_path, tmp_path / "nothing.sv")
    assert status != 0
    assert "unknown_outputs" not in figures


def test_broken_counter_source_fails(tmp_path):
    broken = tmp_path / "counter.sv"
    broken.write_text((ROOT / "rtl/counter.sv").read_text().replace("endmodule", ""))
    status, figures = run_bench(tmp_path, broken)
    assert status != 0
    assert "unknown_outputs" not in figures


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\nchecks = 16\n",
    "unknown_outputs = 0\nreset test done\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nchecks = 16\nreset test done\n",
    "unknown_outputs = 0\nchecks = 0\nreset test done\n",
    "unknown_outputs = x\nchecks = 16\nreset test done\n",
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.read_result(text, "test log")


def test_log_is_read():
    text = "  376 ns  rst_n fallen  q = 00000000\nunknown_outputs = 3\nchecks = 16\nreset test done\n"
    assert logic_reset.read_result(text, "test log") == (3, 16)
