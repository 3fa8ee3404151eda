# Column trip point tests

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.column_trim import column_trip_deck, read_trips, sweep_trips

VDDA = 3.3


def sweep(trip, source_slope=2e-9, gain=6000.0, done=0.0, sign=1.0):
    vin = np.linspace(trip - 0.006, trip + 0.006, 301)
    out = VDDA / 2 * (1 + np.tanh(sign * 2 * gain / VDDA * (vin - trip)))
    return {"x": vin, "out": out, "done": np.full_like(vin, done),
            "source": -source_slope * (vin - 0.5)}


def write_sweep(path, data):
    rows = np.column_stack([data["x"], data["out"], data["done"], data["source"]])
    np.savetxt(path, rows, fmt="%.12e")


def test_known_trips_and_source():
    trips, source = sweep_trips([sweep(0.7712), sweep(0.7745, source_slope=4e-9)], [16, 19], VDDA)
    print(f"trips {trips[0] * 1e3:.4f} and {trips[1] * 1e3:.4f} mV, source {source * 1e9:.4f} nA")
    assert trips == pytest.approx([0.7712, 0.7745], abs=2e-7)
    assert source == pytest.approx(4e-9 * 0.2745, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_source_in_both_orders(order):
    sweeps = [sweep(0.7712, source_slope=1e-9), sweep(0.7600, source_slope=3e-9)]
    codes = [16, 12]
    picked = [sweeps[index] for index in order]
    trips, source = sweep_trips(picked, [codes[index] for index in order], VDDA)
    print(f"order {order}: source {source * 1e9:.4f} nA")
    assert source == pytest.approx(3e-9 * 0.26, rel=1e-4)
    assert trips[order.index(1)] == pytest.approx(0.7600, abs=2e-7)


def test_falling_output_raises():
    with pytest.raises(MeasurementError, match="wrong way"):
        sweep_trips([sweep(0.7712, sign=-1.0)], [16], VDDA)


def test_latch_set_raises():
    with pytest.raises(MeasurementError, match="latch set"):
        sweep_trips([sweep(0.7712, done=VDDA)], [16], VDDA)


def test_two_crossings_raise():
    data = sweep(0.7712)
    data["out"] = np.where(data["x"] > 0.7740, 0.0, data["out"])
    with pytest.raises(MeasurementError, match="2 times"):
        sweep_trips([data], [16], VDDA)


def test_count_mismatch_raises():
    with pytest.raises(MeasurementError):
        sweep_trips([sweep(0.7712)], [16, 17], VDDA)
    with pytest.raises(MeasurementError):
        sweep_trips([], [], VDDA)


def test_files_known_answer(tmp_path):
    write_sweep(tmp_path / "held_0.txt", sweep(0.7712))
    write_sweep(tmp_path / "held_1.txt", sweep(0.7690))
    trips, _ = read_trips(tmp_path, "held", [16, 14], VDDA)
    print(f"from files: {trips[0] * 1e3:.4f} and {trips[1] * 1e3:.4f} mV")
    assert trips == pytest.approx([0.7712, 0.7690], abs=2e-7)


def test_missing_file_raises(tmp_path):
    write_sweep(tmp_path / "held_0.txt", sweep(0.7712))
    with pytest.raises(FileNotFoundError):
        read_trips(tmp_path, "held", [16, 14], VDDA)


def test_garbled_file_raises(tmp_path):
    (tmp_path / "held_0.txt").write_text("7.7e-01 1.6 0.0\n7.8e-01 nan 0.0 1e-9\n")
    with pytest.raises(MeasurementError):
        read_trips(tmp_path, "held", [16], VDDA)


def test_deck_wiring_and_code_bits():
    deck = column_trip_deck("header.spice", "cells.spice", 3.0, [19], "search_19")
    lines = deck.splitlines()
    print("\n".join(line for line in lines if line.startswith(("alterparam", "x", "vsmp"))))
    assert [line for line in lines if line.startswith("alterparam")] == [
        "alterparam t4=1", "alterparam t3=0", "alterparam t2=0", "alterparam t1=1", "alterparam t0=1"]
    assert "vsmp smpsrc 0 3.0" in lines
    assert "vrstlatch rlsrc 0 3.0" in lines and "vrstpd rpsrc 0 0" in lines
    assert "xcolumn iref smp vbpc vcpc vdda 0 column_bias" in lines
    assert ("xcore vin rst_pd rst_latch smp vbpc vcpc trim4 trim3 trim2 trim1 trim0 done vdda 0 core_col"
            in lines)
    assert "iin vb rd 16u" in lines
    assert "wrdata search_19_0.txt v(xcore.out) v(done) source" in lines
    with pytest.raises(ValueError):
        column_trip_deck("header.spice", "cells.spice", 3.3, [32], "bad")
