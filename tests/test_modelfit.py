# Model figure tests

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from balpix import MeasurementError
from balpix.measure import discharge_capacitance
from balpix.modelfit import (ModelFigures, best_fit_inl, delay_curve, fit_delay, fit_leakage,
                             fit_reset, formula_code, leakage, mean_leakage, parse_frames,
                             photocurrent_for_code, photocurrents_for_codes, reset_curve, run_model)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
MODEL = ROOT / "build/model/Vmodel_run"
FCLK = 10e6

# Synthetic pixel, near the extracted core at tt
RESET = (2.547, 0.0457, 25.3e-9)
LEAK = (36.4e-12, 1.271)
VTRIP = 0.7714
C_D = 63.9e-15
DELAY = (12e-9, 25e-9, 0.42)
RESET_CURRENTS = np.geomspace(2e-9, 80e-9, 8)
SLOPES = np.array([0.064, 0.2, 0.47, 0.98]) * 1e6
CASE_CURRENTS = [6.25e-8, 7.92705e-9, 4.008e-9]


def discharge(photocurrent, v_start, v_stop, leak=LEAK, c_d=C_D):
    """pd(t) under a photocurrent and the leakage, solved finely until it passes v_stop."""
    slope = lambda t, v: [-(photocurrent + leakage(v[0], *leak)) / c_d]
    end = lambda t, v: v[0] - (v_stop - 0.01)
    end.terminal = True
    span = 2 * c_d * (v_start - v_stop) / photocurrent
    solution = solve_ivp(slope, (0, span), [v_start], events=end, rtol=1e-11, atol=1e-12,
                         max_step=span / 4000)
    return solution.t, solution.y[0]


# Soft reset

def test_reset_curve_recovered():
    levels = reset_curve(RESET_CURRENTS, *RESET)
    (level, slope, current), residual = fit_reset(RESET_CURRENTS, levels)
    print(f"reset: level {level:.5f} V, slope {slope * 1e3:.3f} mV, current {current * 1e9:.3f} nA")
    assert level == pytest.approx(RESET[0], abs=1e-5)
    assert slope == pytest.approx(RESET[1], rel=1e-4)
    assert current == pytest.approx(RESET[2], rel=1e-3)
    assert residual < 1e-6


def test_reset_curve_bad_points():
    print("reset fit refuses NaN, too few points, unequal lengths and a zero current")
    levels = reset_curve(RESET_CURRENTS, *RESET)
    with pytest.raises(MeasurementError, match="NaN"):
        fit_reset(RESET_CURRENTS, np.where(np.arange(8) == 3, np.nan, levels))
    with pytest.raises(MeasurementError, match="at least"):
        fit_reset(RESET_CURRENTS[:3], levels[:3])
    with pytest.raises(MeasurementError, match="do not match"):
        fit_reset(RESET_CURRENTS, levels[:-1])
    with pytest.raises(MeasurementError, match="positive"):
        fit_reset(np.concatenate([[0], RESET_CURRENTS[1:]]), levels)


# Leakage

def test_leakage_recovered_over_its_range():
    voltage = np.arange(0.3, 3.1, 0.01)
    current = leakage(voltage, *LEAK)

    # Outside the fitted range the curve bends away, which must not count
    current[voltage > 2.5] *= 3
    (leak_current, leak_voltage), error = fit_leakage(voltage, current, 0.72, 2.45)
    print(f"leakage: {leak_current * 1e12:.3f} pA, {leak_voltage:.4f} V, error {error:.2e}")
    assert leak_current == pytest.approx(LEAK[0], rel=1e-6)
    assert leak_voltage == pytest.approx(LEAK[1], rel=1e-6)
    assert error < 1e-9
    with pytest.raises(MeasurementError, match="rise"):
        fit_leakage(voltage[::-1], leakage(voltage, *LEAK), 0.72, 2.45)


def test_leakage_bad_curves():
    print("leakage fit refuses a negative current, an empty range and NaN")
    voltage = np.arange(0.3, 3.1, 0.01)
    current = leakage(voltage, *LEAK)
    with pytest.raises(MeasurementError, match="not positive"):
        fit_leakage(voltage, np.where(voltage > 1.5, -current, current), 0.72, 2.45)
    with pytest.raises(MeasurementError, match="points between"):
        fit_leakage(voltage, current, 3.2, 3.5)
    with pytest.raises(MeasurementError, match="NaN"):
        fit_leakage(voltage, np.where(voltage > 2.9, np.nan, current), 0.72, 2.45)


def test_mean_leakage_and_capacitance():
    photocurrent = 4e-9
    t, pd = discharge(photocurrent, 2.39, VTRIP)
    crossing = np.interp(-VTRIP, -pd, t)
    expected = C_D * (2.39 - VTRIP) / crossing - photocurrent
    mean = mean_leakage(photocurrent, 2.39, VTRIP, *LEAK)
    c_d = discharge_capacitance(t, pd, photocurrent + mean, 0.0, VTRIP)
    print(f"mean leakage {mean * 1e12:.3f} pA (ODE {expected * 1e12:.3f} pA), "
          f"C_D {c_d * 1e15:.4f} fF (expected {C_D * 1e15:.4f} fF)")
    assert mean == pytest.approx(expected, rel=1e-4)
    assert leakage(VTRIP, *LEAK) < mean < leakage(2.39, *LEAK)
    assert c_d == pytest.approx(C_D, rel=1e-5)
    with pytest.raises(MeasurementError, match="above"):
        mean_leakage(photocurrent, VTRIP, 2.39, *LEAK)


# Delay

def test_delay_recovered():
    delays = delay_curve(SLOPES, *DELAY)
    (fixed, scale, power), residual = fit_delay(SLOPES, delays)
    print(f"delay: {fixed * 1e9:.3f} ns + {scale * 1e9:.3f} ns x slope^-{power:.4f}")
    assert fixed == pytest.approx(DELAY[0], rel=1e-3)
    assert scale == pytest.approx(DELAY[1], rel=1e-3)
    assert power == pytest.approx(DELAY[2], rel=1e-3)
    assert residual < 1e-12

    # A delay that grows with the slope is no comparator
    assert delay_curve(0.1e6, *DELAY) > delay_curve(1e6, *DELAY)


def test_delay_bad_points():
    print("delay fit refuses a negative delay, two points and NaN")
    delays = delay_curve(SLOPES, *DELAY)
    with pytest.raises(MeasurementError, match="positive"):
        fit_delay(SLOPES, -delays)
    with pytest.raises(MeasurementError, match="at least"):
        fit_delay(SLOPES[:2], delays[:2])
    with pytest.raises(MeasurementError, match="NaN"):
        fit_delay(SLOPES, np.where(np.arange(4) == 0, np.nan, delays))


# Photocurrents by the formula

def test_photocurrent_for_code():
    current = photocurrent_for_code(128, RESET, LEAK, VTRIP, C_D, FCLK)
    code = formula_code(current, RESET, LEAK, VTRIP, C_D, FCLK)
    print(f"code 128 at {current * 1e9:.4f} nA, formula {code:.6f}")
    assert code == pytest.approx(128, abs=1e-6)

    # With a flat reset curve and no leakage the formula inverts by hand
    flat, none = (2.4, 0.0, 0.0), (1e-30, 1.0)
    current = photocurrent_for_code(100, flat, none, VTRIP, C_D, FCLK)
    assert current == pytest.approx((2.4 - VTRIP) * C_D * FCLK / 100, rel=1e-8)


def test_photocurrents_even_in_inverse_current():
    currents = photocurrents_for_codes(16, 250, 32, RESET, LEAK, VTRIP, C_D, FCLK)
    totals = np.array([current + mean_leakage(current, float(reset_curve(current, *RESET)), VTRIP,
                                              *LEAK) for current in currents])
    codes = [formula_code(current, RESET, LEAK, VTRIP, C_D, FCLK) for current in currents]
    print(f"32 photocurrents {currents[0] * 1e9:.3f} to {currents[-1] * 1e9:.3f} nA, "
          f"codes {codes[0]:.3f} to {codes[-1]:.3f}")
    assert codes[0] == pytest.approx(250, abs=1e-6)
    assert codes[-1] == pytest.approx(16, abs=1e-6)
    assert np.all(np.diff(currents) > 0)
    steps = np.diff(1 / totals)
    assert np.allclose(steps, steps[0], rtol=1e-6)


# Linearity

def test_inl_of_a_line_is_zero():
    currents = np.geomspace(3e-9, 60e-9, 32)
    inl, _ = best_fit_inl(130e-9 / currents - 0.4, currents)
    print(f"code = a / I_D + b: INL {inl:.2e} LSB")
    assert inl < 1e-9

    # A line in I_D rather than 1/I_D is far from straight
    assert best_fit_inl(250 - 3e9 * currents, currents)[0] > 10


@pytest.mark.parametrize("bumps", [(0.3, -0.6), (-0.6, 0.3)])
def test_inl_of_two_bumps_in_both_orders(bumps):
    # Five points evenly in 1/I_D with bumps on the second and fourth. By hand, the
    # residual at a bump is 0.7 of its own and -0.1 of the other one.
    inverse = np.arange(1.0, 6.0)
    codes = 20 * inverse + 3
    codes[[1, 3]] += bumps
    inl, residuals = best_fit_inl(codes, 1 / inverse)
    print(f"bumps {bumps}: residuals {np.round(residuals, 4)}, INL {inl:.4f} LSB")
    assert inl == pytest.approx(0.45, abs=1e-9)
    worst = 1 if bumps[0] < 0 else 3
    assert residuals[worst] == pytest.approx(-0.45, abs=1e-9)


def test_inl_bad_points():
    print("INL refuses NaN, two points and a zero current")
    currents = np.geomspace(3e-9, 60e-9, 32)
    codes = 130e-9 / currents
    with pytest.raises(MeasurementError, match="NaN"):
        best_fit_inl(np.where(np.arange(32) == 5, np.nan, codes), currents)
    with pytest.raises(MeasurementError, match="at least"):
        best_fit_inl(codes[:2], currents[:2])
    with pytest.raises(MeasurementError, match="positive"):
        best_fit_inl(codes, np.where(np.arange(32) == 0, 0.0, currents))


# Model output

def case_text():
    return (CASES / "model_frames.txt").read_text()


def without(text, marker):
    return "\n".join(line for line in text.splitlines() if marker not in line)


def test_parse_frames():
    frames = parse_frames(case_text(), CASE_CURRENTS)
    print(f"frames: {[(frame['code'], frame['analog']) for frame in frames]}")
    assert [frame["code"] for frame in frames] == [16, 129, 251]
    assert frames[1]["analog"] == pytest.approx(128.5967)
    assert frames[2]["v_pd0"] == pytest.approx(2.392363)
    assert frames[0]["trip_time"] == pytest.approx(1.634032e-06)
    assert all(frame["tripped"] for frame in frames)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("analog 128.5967", "analog 128.5967 extra"), "garbled"),
    (lambda text: text.replace("code 129 ", "code x "), "garbled"),
    (lambda text: text.replace("v_pd0 2.386617", "v_pd0 nan"), "NaN"),
    (lambda text: text.replace("trip_time 2.507170e-05", "trip_time inf"), "NaN"),
    (lambda text: text.replace("analog 16.3403", "analog abc"), "word"),
    (lambda text: without(text, "frame 1 "), "frame 2"),
    (lambda text: without(text, "frame 2 "), "2 frames"),
    (lambda text: text.replace("photocurrent 4.008000e-09", "photocurrent 4.108000e-09"), "not"),
    (lambda text: "", "0 frames"),
])
def test_parse_frames_refuses(edit, message):
    print(f"damaged output must fail with '{message}'")
    with pytest.raises(MeasurementError, match=message):
        parse_frames(edit(case_text()), CASE_CURRENTS)


def figures(**changes):
    values = dict(reset_level=RESET[0], reset_slope=RESET[1], reset_current=RESET[2],
                  leak_current=LEAK[0], leak_voltage=LEAK[1], vtrip=VTRIP, c_d=C_D,
                  delay_fixed=DELAY[0], delay_scale=DELAY[1], delay_power=DELAY[2])
    values.update(changes)
    return ModelFigures(**values)


def test_model_binary_follows_its_equations(tmp_path):
    # With no leakage and a flat reset curve, analog = (V_PD0 - Vtrip) C_D fclk / I + delay fclk
    flat = figures(reset_level=2.4, reset_slope=0.0, reset_current=1e-9, leak_current=1e-30,
                   delay_fixed=40e-9, delay_scale=0.0)
    currents = [60e-9, 8e-9, 4.2e-9]
    frames = run_model(MODEL, flat, currents, tmp_path)
    for frame, current in zip(frames, currents):
        expected = (2.4 - VTRIP) * C_D * FCLK / current + 40e-9 * FCLK
        print(f"{current * 1e9:.1f} nA: analog {frame['analog']:.4f}, expected {expected:.4f}, "
              f"code {frame['code']}")
        assert frame["v_pd0"] == pytest.approx(2.4, abs=1e-6)
        assert frame["analog"] == pytest.approx(expected, abs=0.01)
        assert abs(frame["code"] - expected) <= 0.5 + 0.01


def test_model_failures(tmp_path):
    print("a missing binary, a non-zero exit and a non-finite figure must fail")
    with pytest.raises(MeasurementError, match="missing"):
        run_model(tmp_path / "absent", figures(), [8e-9], tmp_path)
    failing = tmp_path / "failing"
    failing.write_text("#!/bin/sh\necho 'frame 0 photocurrent'\nexit 1\n")
    failing.chmod(0o755)
    with pytest.raises(MeasurementError, match="exit 1"):
        run_model(failing, figures(), [8e-9], tmp_path)
    with pytest.raises(MeasurementError, match="c_d"):
        figures(c_d=math.nan).plusargs()
