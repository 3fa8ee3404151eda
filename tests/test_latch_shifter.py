# Latch and level shifter block test at typical

import os
import shutil
import subprocess
from pathlib import Path

from balpix.spicedata import read_figures

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = ROOT / "tests/cases/latch_shifter.sp"


def test_latch_and_shifter(tmp_path):
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    print("running tests/cases/latch_shifter.sp at tt")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = tmp_path / "latch_shifter.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = read_figures(log, ["done_reset", "stop_reset", "pdn_reset", "done_set", "stop_set",
                                 "pdn_set", "cleared_with_set_n_low", "cleared_after_ramp",
                                 "delay_shift_ns", "idda_clear_na", "idda_set_na"])
    print(figures)

    # Cleared in reset, set after set_n falls, stop follows done
    assert figures["done_reset"] < 0.1 and figures["pdn_reset"] < 0.1
    assert figures["stop_reset"] < 0.1
    assert figures["done_set"] > 3.0 and figures["pdn_set"] > 3.0
    assert figures["stop_set"] > 1.1
    assert 0 < figures["delay_shift_ns"] < 5

    # Reset dominates, also from power-up, and no static current
    assert figures["cleared_with_set_n_low"] == 1
    assert figures["cleared_after_ramp"] == 1
    assert abs(figures["idda_clear_na"]) < 1 and abs(figures["idda_set_na"]) < 1
