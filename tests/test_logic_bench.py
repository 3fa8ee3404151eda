# Counter bench around the pixel model

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "benches/logic_bench.py"
FIGURES = "tests/cases/pixel_typical.txt"
FAULT = ROOT / "tests/faults/counter_full_seven_bits.patch"
COPIED = [COMMAND, "benches/logic_bench.sv", "model/pixel_model.sv", "rtl/counter.sv", FIGURES]

sys.path.insert(0, str(ROOT / "benches"))
import logic_bench  # noqa: E402


def run_bench(root, folder, *options):
    command = [sys.executable, str(root / COMMAND), *map(str, options)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout)
    print(result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def project_copy(folder):
    for name in COPIED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def test_clean_counter_passes(tmp_path):
    status, figures = run_bench(ROOT, tmp_path / "run")
    assert status == 0
    assert figures["checks"] > 3000
    assert figures["failures"] == 0


def test_seven_bit_saturation_fails(tmp_path):
    copy = project_copy(tmp_path / "copy")
    with open(FAULT) as stream:
        subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=stream, check=True)
    status, figures = run_bench(copy, tmp_path / "run")
    assert status == 0
    assert figures["checks"] > 3000
    assert figures["failures"] > 100


def test_missing_figure_fails(tmp_path):
    figures_file = tmp_path / "figures.txt"
    lines = (ROOT / FIGURES).read_text().splitlines()
    figures_file.write_text("\n".join(line for line in lines if not line.startswith("+vtrip=")) + "\n")
    status, figures = run_bench(ROOT, tmp_path / "run", "--figures", figures_file)
    assert status != 0
    assert figures == {}


def test_missing_figures_file_fails(tmp_path):
    status, figures = run_bench(ROOT, tmp_path / "run", "--figures", tmp_path / "nothing.txt")
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    "+vtrip=0.73\n+vtrip=0.74\n",
    "+vtrip 0.73\n",
    "+vtrip=0.7.3\n",
    "vtrip=0.73\n",
    "# comment only\n",
    "",
])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(path)


def test_figures_are_read(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# pixel\n+c_d=63.86e-15\n\n+vtrip=.7286\n+reset_level=2\n")
    assert logic_bench.read_figures(path) == ["+c_d=63.86e-15", "+vtrip=.7286", "+reset_level=2"]


@pytest.mark.parametrize("text", [
    "checks = 12\nfailures = 0\n",
    "checks = 12\nlogic bench done\n",
    "checks = 0\nfailures = 0\nlogic bench done\n",
    "checks = 12\nchecks = 12\nfailures = 0\nlogic bench done\n",
    "checks = 12\nfailures = 2\nFAIL frame 3 (random): code 4, expected 5\nlogic bench done\n",
    "checks = 12\nfailures = x\nlogic bench done\n",
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_result(text, "test log")


def test_log_is_read():
    text = ("logic bench, seed 1\nFAIL frame 3 (random): code 4, expected 5\n"
            "checks = 12\nfailures = 1\nlogic bench done\n")
    checks, failures, failed = logic_bench.read_result(text, "test log")
    assert (checks, failures) == (12, 1)
    assert failed == ["FAIL frame 3 (random): code 4, expected 5"]
