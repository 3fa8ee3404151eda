# Column measurement tests

import numpy as np
import pytest

import balpix.column as column
from balpix import MeasurementError
from balpix.column import (Drawn, LoadGroup, column_deck, column_timing, excursion, held_offset,
                           held_step, held_trip_deck, light_off_time, load_subcircuit, openings,
                           settle_time, trip_level, window_mean, wire_per_pitch, worst)


def test_wire_follows_the_resistor_corner():
    typical = wire_per_pitch(".lib cornerRES.lib res_typ\n")
    slow = wire_per_pitch(".lib cornerRES.lib res_wcs\n")
    print(f"rail {typical['rail_r']:.3f} ohm, line {typical['line_r']:.3f} ohm a pitch")
    assert typical["rail_r"] == pytest.approx(0.088 * 35.6 / 2)
    assert typical["line_r"] == pytest.approx(0.088 * 35.6 / 0.3)
    assert slow["rail_r"] == pytest.approx(0.103 * 35.6 / 2)
    assert typical["line_c"] == pytest.approx(0.16e-15 * 35.6)


def test_wire_needs_a_resistor_corner():
    with pytest.raises(MeasurementError):
        wire_per_pitch(".lib cornerMOShv.lib mos_tt\n")


def test_openings_follow_the_frames():
    opened = openings([26e-6, 29e-6], 1.2e-6)
    assert opened == pytest.approx([1.2e-6, 28.4e-6])
    assert openings([26e-6], 5e-6, start=1.5e-6) == pytest.approx([6.5e-6])
    with pytest.raises(ValueError):
        openings([26.05e-6, 29e-6], 1.2e-6)


def test_light_goes_off_at_the_level():
    # 64 fF from 2.3 V to 0.3 V at 100 nA takes 1.28 us
    assert light_off_time(2.3, 64e-15, 100e-9) == pytest.approx(1.28e-6)
    with pytest.raises(MeasurementError):
        light_off_time(0.2, 64e-15, 100e-9)
    with pytest.raises(ValueError):
        light_off_time(2.3, 64e-15, 0.0)


def test_held_offset_keeps_its_sign():
    t = np.linspace(0, 10e-6, 101)
    held = 2.5 + 1e-3 * np.exp(-t / 1e-6)
    offset = held_offset(t, held, 2.5, 2e-6)
    print(f"held offset {offset * 1e3:.4f} mV")
    assert offset == pytest.approx(1e-3 * np.exp(-2.0), rel=1e-3)
    assert held_offset(t, held, 2.501, 2e-6) < 0
    with pytest.raises(MeasurementError):
        held_offset(t, held, 2.5, 11e-6)


def test_trip_level_reads_pd_when_out_falls():
    # pd falls 1 V/us from 2.4 V; out falls through 1.65 V at 1.6 us
    t = np.linspace(0, 3e-6, 3001)
    pd = 2.4 - 1e6 * t
    out = np.where(t < 1.6e-6, 3.3, 0.0)
    level = trip_level(t, pd, out, 3.3, 0.1e-6)
    print(f"trip level {level:.4f} V")
    assert level == pytest.approx(0.8, abs=1e-3)


def test_trip_level_ignores_a_rising_out():
    t = np.linspace(0, 3e-6, 3001)
    pd = 2.4 - 1e6 * t
    with pytest.raises(MeasurementError):
        trip_level(t, pd, np.where(t < 1.6e-6, 0.0, 3.3), 3.3, 0.1e-6)


def test_trip_level_starts_after_the_given_time():
    t = np.linspace(0, 4e-6, 4001)
    pd = 2.4 - 0.5e6 * t
    out = np.where((t < 1e-6) | ((t > 2e-6) & (t < 3e-6)), 3.3, 0.0)
    assert trip_level(t, pd, out, 3.3, 0.0) == pytest.approx(1.9, abs=1e-3)
    assert trip_level(t, pd, out, 3.3, 2.5e-6) == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("early", [True, False])
def test_excursion_finds_the_peak_in_either_order(early):
    t = np.linspace(0, 10e-6, 1001)
    first, second = (0.2, 0.05) if early else (0.05, 0.2)
    v = 1.4 + first * np.exp(-((t - 2e-6) / 0.2e-6) ** 2) + second * np.exp(-((t - 7e-6) / 0.2e-6) ** 2)
    assert excursion(t, v, 1.4, 0.0, 10e-6) == pytest.approx(0.2, abs=1e-4)
    assert excursion(t, v, 1.4, 4e-6, 10e-6) == pytest.approx(second, abs=1e-4)


def test_excursion_below_the_settled_value_is_negative():
    t = np.linspace(0, 1e-6, 101)
    assert excursion(t, np.full_like(t, 1.39), 1.4, 0.0, 1e-6) == pytest.approx(-0.01)
    with pytest.raises(MeasurementError):
        excursion(t, np.full_like(t, 1.39), 1.4, 0.5e-6, 2e-6)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10e-6, 11)
    y = 1e6 * t
    assert window_mean(t, y, 2e-6, 6e-6) == pytest.approx(4.0)
    assert window_mean(t, y, 2.5e-6, 3.5e-6) == pytest.approx(3.0)


def test_window_mean_refuses_bad_input():
    t = np.linspace(0, 10e-6, 11)
    y = np.ones_like(t)
    y[5] = np.nan
    with pytest.raises(MeasurementError):
        window_mean(t, y, 2e-6, 6e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, np.ones_like(t), 6e-6, 2e-6)


def test_held_step_reads_after_the_opening():
    # line 2.600 V; held node steps to 2.6008 V at the opening and stays
    t = np.linspace(0, 2e-6, 2001)
    line = np.full_like(t, 2.6)
    held = np.where(t < 1e-6, 2.6, 2.6008)
    step = held_step(t, held, line, 1e-6)
    print(f"held step {step * 1e3:.4f} mV")
    assert step == pytest.approx(0.8e-3, abs=1e-6)
    assert held_step(t, 2 * 2.6 - held, line, 1e-6) == pytest.approx(-0.8e-3, abs=1e-6)
    with pytest.raises(MeasurementError):
        held_step(t, held, line, 1.9e-6)


def test_column_sample_brackets_reset():
    rst, csmp, rst_n = column_timing([1.2e-6, 28.6e-6], 1.2e-6, 3.3, 1.2)
    print(f"rst {rst}\ncsmp {csmp}")
    def flat(points):
        return [value for point in points for value in point]

    assert flat(rst) == pytest.approx(flat([(0, 3.3), (1.2e-6, 3.3), (1.201e-6, 0), (27.4e-6, 0),
                                            (27.401e-6, 3.3), (28.6e-6, 3.3), (28.601e-6, 0)]))
    assert flat(csmp) == pytest.approx(flat([(0, 3.3), (1.3e-6, 3.3), (1.301e-6, 0),
                                             (27.0e-6, 0), (27.001e-6, 3.3), (28.7e-6, 3.3),
                                             (28.701e-6, 0)]))
    assert flat(rst_n[:3]) == pytest.approx(flat([(0, 0), (1.25e-6, 0), (1.251e-6, 1.2)]))
    with pytest.raises(ValueError):
        column_timing([1.2e-6, 2.8e-6], 1.2e-6, 3.3, 1.2)


@pytest.mark.parametrize("values", [[0.4, -1.2, 0.9], [0.9, -1.2, 0.4]])
def test_worst_takes_the_largest_magnitude(values):
    assert worst(values) == pytest.approx(1.2)


def test_worst_refuses_empty_or_garbled_values():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan")])


def test_load_scales_with_its_pixels():
    text = load_subcircuit(15)
    print(text.splitlines()[0])
    assert "xon ncas vbp vdda vdda sg13_hv_pmos w=414u ng=690 l=4u" in text
    assert "xgate vdda vbp vdda vdda sg13_hv_pmos w=207u ng=345 l=4u" in text
    assert "xholdb vbp sample_b vbpc vdda sg13_hv_pmos w=9u ng=15 l=0.4u" in text
    assert "xoff vcp pdn_b pdn vdda sg13_hv_pmos w=4.5u ng=15 l=0.4u" in text


def counter_project(tmp_path, monkeypatch, edit=lambda text: text):
    """A project root in tmp_path with a stand-in library and the counter netlist after edit."""
    (tmp_path / "build").mkdir()
    (tmp_path / "build/counter_cosim.so").write_bytes(b"library")
    (tmp_path / "circuits").mkdir()
    source = (column.ROOT / "circuits/counter_cosim.sp").read_text()
    (tmp_path / "circuits/counter_cosim.sp").write_text(edit(source))
    monkeypatch.setattr(column, "ROOT", tmp_path)


def test_counter_copies_rename_every_model(tmp_path, monkeypatch):
    counter_project(tmp_path, monkeypatch)
    text = column.counter_copies(tmp_path, 2).read_text()
    assert ".subckt counter_2 " in text and ".ends counter_2" in text
    assert f'simulation="{tmp_path}/counter_2.so" irreversible=2' in text
    assert "alogic [dclk drst dstop] [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] logic_1" in text
    assert "asense [%vd(rst_n half) %vd(stop half)] [drst dstop] sense_2" in text
    assert "aclock clock_control dclk clock_2" in text
    assert "freq_array=[1e+07 1e+07]" in text and "%vd(clk half)" not in text
    assert (tmp_path / "counter_1.so").read_bytes() == b"library"


def test_counter_copies_refuse_an_unknown_counter(tmp_path, monkeypatch):
    counter_project(tmp_path, monkeypatch, lambda text: text.replace(" logic\n", " logic2\n"))
    with pytest.raises(MeasurementError):
        column.counter_copies(tmp_path, 1)


def test_counter_copies_refuse_a_counter_without_a_sensed_clock(tmp_path, monkeypatch):
    counter_project(tmp_path, monkeypatch, lambda text: text.replace("%vd(clk half) ", ""))
    with pytest.raises(MeasurementError, match="senses clk"):
        column.counter_copies(tmp_path, 1)


def test_pixel_copies_need_one_counter(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/pixel_col.sp").write_text(
        ".subckt pixel_col a b\nxcore a b core_col\n.ends pixel_col\n")
    monkeypatch.setattr(column, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        column.pixel_copies(tmp_path, 2)


class Corner:
    header = "header.spice"
    netlist = "cells.spice"
    vdd = 3.3
    vddd = 1.2


def test_deck_lights_and_trips_each_frame():
    pixel = Drawn("dim", 32, 0, [4e-9, 5e-9], [1e-6, None])
    group = LoadGroup(15, 8, [1.2e-6, None])
    deck, opened = column_deck(Corner(), ".lib cornerRES.lib res_typ\n", [pixel], [group],
                               [2e-6, 3e-6], "pixels.sp", "counters.sp")
    print(f"openings {opened}")
    assert opened == pytest.approx([1.2e-6, 4.4e-6])
    light = next(line for line in deck.splitlines() if line.startswith("iph_dim"))
    assert "pwl(0 4e-09 2.2e-06 4e-09 2.201e-06 0 3.2e-06 0 3.201e-06 5e-09)" in light
    trips = next(line for line in deck.splitlines() if line.startswith("vpdn1"))
    assert "pwl(0 0 2.4e-06 0 2.401e-06 3.3 3.202e-06 3.3 3.203e-06 0)" in trips
    assert "xdim rail32 vddd 0 pd_dim rst rst_n clk vbpc32 vcpc32 rail32 rail32\n" in deck
    assert "xbias iref csmp vbpc0 vcpc0 supply_bias 0 column_bias" in deck
    assert "xload1 rst pdn1 vbpc8 vcpc8 rail8 0 column_load_15" in deck


def test_rail_is_fed_at_both_ends():
    pixel = Drawn("dim", 32, 0, [4e-9])
    deck, _ = column_deck(Corner(), ".lib cornerRES.lib res_typ\n", [pixel], [], [2e-6],
                          "pixels.sp", "counters.sp")
    pitch = 0.088 * 35.6 / 2
    rails = {line.split()[0]: line.split() for line in deck.splitlines()
             if line.startswith("rrail")}
    print(rails)
    assert rails["rrail32"][1:3] == ["rail0", "rail32"]
    assert float(rails["rrail32"][3]) == pytest.approx(32 * pitch, rel=1e-4)
    assert rails["rrailtop"][1:3] == ["rail32", "rail0"]
    assert float(rails["rrailtop"][3]) == pytest.approx(33 * pitch, rel=1e-4)
    assert all(line[4] == "tc1=0.0029" for line in rails.values())


def test_held_trip_deck_holds_only_when_asked():
    pixels = [Drawn("dim", 32, 0, []), Drawn("low", 31, 31, [])]
    starts = {"dim": 0.806, "low": 0.78}
    held = held_trip_deck(Corner(), ".lib cornerRES.lib res_typ\n", pixels, [], starts)
    sampling = held_trip_deck(Corner(), ".lib cornerRES.lib res_typ\n", pixels, [], starts,
                              held=False)
    line = next(line for line in held.splitlines() if line.startswith("vsmp"))
    assert "pwl(0 3.3 1e-07 3.3 1.01e-07 0)" in line
    line = next(line for line in held.splitlines() if line.startswith("vcsmp"))
    assert "pwl(0 3.3 2e-07 3.3 2.01e-07 0)" in line
    assert "pwl(0 3.3 6.5e-06 3.3)" in next(line for line in sampling.splitlines()
                                            if line.startswith("vsmp"))
    ramp = next(line for line in held.splitlines() if line.startswith("vin_low"))
    assert "pwl(0 0.78 5e-07 0.78 6.5e-06 0.768)" in ramp
    assert "xdim pd_dim 0 latch smp vbpc32 vcpc32 rail32 rail32\n" in held


def test_deck_refuses_two_pixels_in_one_place():
    pixels = [Drawn("dim", 63, 0, [1e-9]), Drawn("low", 63, 31, [1e-8])]
    with pytest.raises(ValueError):
        column_deck(Corner(), ".lib cornerRES.lib res_typ\n", pixels, [], [2e-6], "p.sp", "c.sp")


def test_settle_time_of_an_exponential():
    # 100 mV decaying with 0.5 us enters a 0.5 mV band after 0.5 us ln(200)
    t = np.linspace(0, 10e-6, 100001)
    v = 2.5 + 0.1 * np.exp(-(t - 1e-6).clip(0) / 0.5e-6)
    settled = settle_time(t, v, 2.5, 1e-6, 9e-6, 0.5e-3)
    print(f"settled after {settled * 1e6:.4f} us")
    assert settled == pytest.approx(0.5e-6 * np.log(200), rel=1e-3)
    assert settle_time(t, v, 2.5, 8e-6, 9e-6, 0.5e-3) == 0.0


def test_settle_time_from_below_and_unsettled():
    t = np.linspace(0, 10e-6, 10001)
    v = 2.5 - 0.1 * np.exp(-t / 1e-6)
    assert settle_time(t, v, 2.5, 0.0, 10e-6, 0.5e-3) == pytest.approx(1e-6 * np.log(200), rel=1e-3)
    assert settle_time(t, v, 2.6, 0.0, 10e-6, 0.5e-3) == pytest.approx(10e-6)


def test_merge_joins_identical_kit_devices_only():
    netlist = """.subckt array a b vdda
X0 a b vdda vdda sg13_hv_pmos ad=0.1p w=0.6u l=4u
X1 a b vdda vdda sg13_hv_pmos ad=0.1p w=0.6u l=4u
X2 a b vdda vdda sg13_hv_pmos ad=0.2p w=0.6u l=4u
X3 a b vdda vdda sg13_hv_pmos ad=0.1p
+ w=0.6u l=4u
xsub a b vdda leaf
xsub2 a b vdda leaf
Cw0 a b 1f
.ends array
.subckt other a b vdda
X0 a b vdda vdda sg13_hv_pmos ad=0.1p w=0.6u l=4u
.ends other
"""
    merged = column.merge_parallel(netlist).splitlines()
    print("\n".join(merged))
    assert "X0 a b vdda vdda sg13_hv_pmos ad=0.1p w=0.6u l=4u m=3" in merged
    assert "X2 a b vdda vdda sg13_hv_pmos ad=0.2p w=0.6u l=4u" in merged
    assert "xsub a b vdda leaf" in merged and "xsub2 a b vdda leaf" in merged
    assert merged.count("X0 a b vdda vdda sg13_hv_pmos ad=0.1p w=0.6u l=4u") == 1
    assert "Cw0 a b 1f" in merged


def test_merge_keeps_a_multiplier_that_is_there():
    netlist = ".subckt a x\nX0 x x 0 0 sg13_hv_nmos w=1u l=1u m=2\nX1 x x 0 0 sg13_hv_nmos w=1u l=1u m=2\n.ends a\n"
    assert column.merge_parallel(netlist).count("m=2") == 2


def test_merge_refuses_a_broken_netlist():
    with pytest.raises(MeasurementError):
        column.merge_parallel(".subckt a x\nX0 x x 0 0 sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(MeasurementError):
        column.merge_parallel(".ends a\n")


KIT_TEXT = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.subckt sg13g2_dfrbp_1 Q Q_N D CLK RESET_B VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def test_kit_cells_keep_only_the_named_subcircuits():
    text = column.kit_cells(KIT_TEXT, {"sg13g2_dfrbp_1", "SG13G2_INV_1"})
    assert column.subcircuits(text) == {"sg13g2_inv_1", "sg13g2_dfrbp_1"}
    assert "MN0 X A" not in text
    assert text.count(".ends") == 2


def test_kit_cells_refuse_a_missing_cell():
    with pytest.raises(MeasurementError, match="sg13g2_nor2_1"):
        column.kit_cells(KIT_TEXT, {"sg13g2_inv_1", "sg13g2_nor2_1"})


def test_instances_name_their_subcircuits():
    text = "x1 n1 stop vddd vss sg13g2_inv_1\nx2 a b c sg13g2_nand4_1 m=2\nr1 a b 1k\n"
    assert column.instantiated(text) == {"sg13g2_inv_1", "sg13g2_nand4_1"}


SUPPLY_DECK = """* column_idle: current after the trip
.include ../circuits/pixel_col.sp
.include ../build/counter_gates.sp
.param id=4.9n
vdd vdda 0 {vdd}
.end
"""


def test_supply_deck_puts_the_includes_after_the_title():
    lines = column.supply_deck(SUPPLY_DECK, ["h.spice", "m.spice", "p.sp"]).splitlines()
    assert lines[:4] == ["* column_idle: current after the trip", ".include h.spice",
                         ".include m.spice", ".include p.sp"]
    assert lines[4] == ".param id=4.9n"
    assert not any("../" in line for line in lines)


def test_supply_deck_refuses_other_includes():
    with pytest.raises(MeasurementError):
        column.supply_deck(SUPPLY_DECK.replace("counter_gates", "counter_cosim"), ["h"])
    with pytest.raises(MeasurementError):
        column.supply_deck(SUPPLY_DECK.replace("* column_idle", "vx a 0 1 *"), ["h"])


class RunCorner:
    def __init__(self, folder):
        self.folder = folder
        self.netlist = folder / "cells.spice"


def test_joined_netlist_writes_the_merged_copy(tmp_path):
    corner = RunCorner(tmp_path)
    corner.netlist.write_text(".subckt a x\nX0 x x 0 0 sg13_hv_nmos w=1u l=1u\n"
                              "X1 x x 0 0 sg13_hv_nmos w=1u l=1u\n.ends a\n")
    path, text = column.joined_netlist(corner, ".lib cornerMOShv.lib mos_tt\n", "column bench")
    assert path == tmp_path / "merged.spice" and path.read_text() == text
    assert "X0 x x 0 0 sg13_hv_nmos w=1u l=1u m=2" in text and "X1" not in text


def test_joined_netlist_refuses_a_mismatch_sample(tmp_path):
    corner = RunCorner(tmp_path)
    corner.netlist.write_text(".subckt a x\n.ends a\n")
    with pytest.raises(MeasurementError, match="supply bench"):
        column.joined_netlist(corner, ".lib cornerMOShv.lib mos_tt_mismatch\n", "supply bench")
    assert not (tmp_path / "merged.spice").exists()
