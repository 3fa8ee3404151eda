# Column trip point tests

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.bench import cached, without_seed
from balpix.column_trim import (column_trip_deck, expected_trips, held_deck, nearest_code,
                                ramp_trips, read_trips, segment_times, sweep_trips)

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


RES = ".lib cornerRES.lib res_typ\n"


def test_deck_wiring_and_code_bits():
    deck = column_trip_deck("header.spice", RES, "cells.spice", "bias.sp", 3.0, [19], "search_19")
    lines = deck.splitlines()
    print("\n".join(line for line in lines if line.startswith(("alterparam", "x", "vsmp"))))
    assert [line for line in lines if line.startswith("alterparam")] == [
        "alterparam t4=1", "alterparam t3=0", "alterparam t2=0", "alterparam t1=1", "alterparam t0=1"]
    assert "vsmp smpsrc 0 3.0" in lines and "rcsmp smpsrc csmp 1k" in lines
    assert "vrstlatch rlsrc 0 3.0" in lines and "vrstpd rpsrc 0 0" in lines
    assert "xcolumn iref csmp vbpc0 vcpc0 rail0 0 column_bias_schematic" in lines
    assert ("xcore vin rst_pd rst_latch smp vbpc32 vcpc32 rail32 rail32 trim4 trim3 trim2 trim1 trim0 done "
            "rail32 0 core_col" in lines)
    assert "iin rd 0 1u" in lines
    assert "wrdata search_19_0.txt v(xcore.out) v(done) source" in lines
    loads = [line for line in lines if line.startswith("xload")]
    assert len(loads) == 4 and sum(int(line.split("_")[-1]) for line in loads) == 63
    with pytest.raises(ValueError):
        column_trip_deck("header.spice", RES, "cells.spice", "bias.sp", 3.3, [32], "bad")


def test_held_deck_segments():
    deck = held_deck("header.spice", RES, "cells.spice", "bias.sp", 3.3, [16, 19], [0.79, 0.80],
                     0.005)
    lines = deck.splitlines()
    second, hold, ramp, end = segment_times(1, 0.005)
    print(f"second segment {second:.4g} s, hold {hold:.4g} s, ramp {ramp:.4g} s to {end:.4g} s")
    assert (hold - second, ramp - hold, end - ramp) == pytest.approx((1.6e-6, 0.4e-6, 2e-6))
    assert second == pytest.approx(4.1e-6)
    vsmp = next(line for line in lines if line.startswith("vsmp"))
    assert "pwl(0 3.3 1.6e-06 3.3 1.601e-06 0 4.5e-06 0 4.501e-06 3.3 5.7e-06 3.3 5.701e-06 0)" in vsmp
    vcsmp = next(line for line in lines if line.startswith("vcsmp"))
    assert "1.7e-06 3.3 1.701e-06 0 4.1e-06 0 4.101e-06 3.3 5.8e-06 3.3 5.801e-06 0)" in vcsmp
    vin = next(line for line in lines if line.startswith("vin "))
    assert "pwl(0 0.79 2e-06 0.79 4e-06 0.78 4.1e-06 0.78 4.101e-06 0.8" in vin
    # code 16 is 10000 and code 19 is 10011: only bits 1 and 0 step
    assert next(line for line in lines if line.startswith("vt4 ")) == "vt4 s4 0 pwl(0 3.3)"
    assert "pwl(0 0 4.102e-06 0 4.103e-06 3.3)" in next(
        line for line in lines if line.startswith("vt0 "))
    with pytest.raises(ValueError):
        held_deck("header.spice", RES, "cells.spice", "bias.sp", 3.3, [16], [0.79, 0.8], 0.005)


SPAN = 0.006


def ramps(trips, vdd=3.3):
    # vin falls 5 mV/us in each segment; out falls when vin passes its trip
    t = np.linspace(0, segment_times(len(trips) - 1, SPAN)[3] + 50e-9, 200001)
    vin = np.full_like(t, 1.0)
    out = np.full_like(t, vdd)
    for index, trip in enumerate(trips):
        start, _, ramp, end = segment_times(index, SPAN)
        inside = (t >= start) & (t < (segment_times(index + 1, SPAN)[0]))
        level = np.where(t < ramp, trip + SPAN, trip + SPAN - 5e3 * (t - ramp))
        vin[inside] = level[inside]
        out[inside] = np.where(level[inside] > trip, vdd, 0.0)
    return {"x": t, "vin": vin, "out": out, "done": np.zeros_like(t)}


@pytest.mark.parametrize("trips", [[0.7912, 0.7987], [0.7987, 0.7912]])
def test_ramp_trips_in_either_order(trips):
    found = ramp_trips(ramps(trips), 2, 3.3, SPAN)
    print(f"ramp trips {[round(trip * 1e3, 3) for trip in found]} mV")
    assert found == pytest.approx(trips, abs=2e-6)


def test_ramp_without_a_trip_raises():
    waves = ramps([0.79])
    waves["out"][:] = 3.3
    with pytest.raises(MeasurementError):
        ramp_trips(waves, 1, 3.3, SPAN)
    waves = ramps([0.79])
    waves["done"][-1] = 3.3
    with pytest.raises(MeasurementError):
        ramp_trips(waves, 1, 3.3, SPAN)


def test_cache_computes_once(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = []

    def compute():
        calls.append(1)
        return {"code": 17}

    assert cached(["a", "b"], compute) == {"code": 17}
    assert cached(["a", "b"], compute) == {"code": 17}
    assert cached(["a", "c"], compute) == {"code": 17}
    assert len(calls) == 2
    assert len(list((tmp_path / "build/cache").glob("*.json"))) == 2


def test_seed_goes_only_without_mismatch():
    first = without_seed("* tt sample 1\n.option seed=1 reltol=1e-4\n.lib x mos_tt\n")
    second = without_seed("* tt sample 2\n.option seed=2 reltol=1e-4\n.lib x mos_tt\n")
    assert first == second and "seed" not in first and ".lib x mos_tt" in first
    with pytest.raises(MeasurementError):
        without_seed(".option seed=7\n.lib x mos_tt_mismatch\n")


def test_expected_trips_between_probed_codes():
    trips = {0: 0.740, 16: 0.780, 31: 0.820}
    print(expected_trips(trips, [8, 16, 20]))
    assert expected_trips(trips, [8, 16, 20]) == pytest.approx([0.760, 0.780, 0.780 + 4 * 0.04 / 15])
    with pytest.raises(MeasurementError):
        expected_trips({0: 0.78, 16: 0.77}, [8])


@pytest.mark.parametrize("target, code", [(0.761, 8), (0.7, 0), (0.9, 31), (0.7795, 16)])
def test_nearest_code_in_and_out_of_range(target, code):
    assert nearest_code({0: 0.740, 16: 0.780, 31: 0.820}, target) == code
