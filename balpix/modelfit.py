# Pixel model figures and runs

import math
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, curve_fit

from balpix.errors import MeasurementError

NANOAMP = 1e-9
NANOSECOND = 1e-9
SLOPE_UNIT = 1e6
FRAME_LINE = re.compile(
    r"^frame (\d+) photocurrent (\S+) code (\d+) analog (\S+) v_pd0 (\S+) "
    r"crossing_time (\S+) trip_time (\S+) tripped ([01])$")


@dataclass
class ModelFigures:
    """The figures that model/pixel_model.sv reads, in SI units."""
    reset_level: float
    reset_slope: float
    reset_current: float
    leak_current: float
    leak_voltage: float
    vtrip: float
    c_d: float
    delay_fixed: float
    delay_scale: float
    delay_power: float

    def plusargs(self):
        values = asdict(self)
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasurementError(f"model figure {name} is {value}")
        return [f"+{name}={value:.10g}" for name, value in values.items()]


def _points(x, y, least, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"{what}: shapes {x.shape} and {y.shape} do not match")
    if x.size < least:
        raise MeasurementError(f"{what}: {x.size} points, need at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what}: NaN or infinity among the points")
    return x, y


# Soft reset

def reset_curve(photocurrent, reset_level, reset_slope, reset_current):
    """V_PD0 (V) = reset_level - reset_slope ln((I_ph + reset_current) / 1 nA)."""
    photocurrent = np.asarray(photocurrent, dtype=float)
    return reset_level - reset_slope * np.log((photocurrent + reset_current) / NANOAMP)


def fit_reset(photocurrent, v_pd0):
    """reset_level (V), reset_slope (V) and reset_current (A), and the largest residual (V)."""
    photocurrent, v_pd0 = _points(photocurrent, v_pd0, 4, "reset curve")
    if not np.all(photocurrent > 0):
        raise MeasurementError("reset curve: photocurrents must be positive")

    # Fit in nA so that the three parameters have like scales
    nanoamps = photocurrent / NANOAMP
    model = lambda x, level, slope, current: level - slope * np.log(x + current)
    slope = max((v_pd0.max() - v_pd0.min()) / np.log(nanoamps.max() / nanoamps.min()), 1e-3)
    start = (float(v_pd0.max() + slope * np.log(nanoamps.min())), slope, 0.5)
    try:
        (level, slope, current), _ = curve_fit(model, nanoamps, v_pd0, p0=start,
                                               bounds=([0, 0, 1e-6], [10, 1, 1e3]))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"reset curve fit failed: {error}") from None
    residual = np.max(np.abs(model(nanoamps, level, slope, current) - v_pd0))
    return (float(level), float(slope), float(current * NANOAMP)), float(residual)


# Junction leakage

def leakage(voltage, leak_current, leak_voltage):
    """Dark current (A) = leak_current exp(V / leak_voltage)."""
    return leak_current * np.exp(np.asarray(voltage, dtype=float) / leak_voltage)


def fit_leakage(voltage, current, low, high):
    """leak_current (A) and leak_voltage (V) over low..high (V), and the largest relative error."""
    voltage, current = _points(voltage, current, 2, "leakage curve")
    inside = (voltage >= low) & (voltage <= high)
    voltage, current = voltage[inside], current[inside]
    if voltage.size < 5:
        raise MeasurementError(
            f"leakage curve: {voltage.size} points between {low:.3g} and {high:.3g} V")
    if not np.all(current > 0):
        raise MeasurementError(
            f"leakage curve: dark current is not positive over {low:.3g} to {high:.3g} V")

    # Fit ln I against V so that every point weighs by its relative error
    rate, offset = np.polyfit(voltage, np.log(current), 1)
    if not rate > 0:
        raise MeasurementError(
            f"leakage curve: dark current does not rise with voltage (rate {rate:.3g} /V)")
    leak_current, leak_voltage = float(np.exp(offset)), float(1 / rate)
    error = np.max(np.abs(leakage(voltage, leak_current, leak_voltage) / current - 1))
    return (leak_current, leak_voltage), float(error)


def mean_leakage(photocurrent, v_start, v_stop, leak_current, leak_voltage):
    """Time average (A) of the leakage while pd falls from v_start to v_stop under a photocurrent.

    dt = C_D dV / (I_ph + leak(V)), so C_D cancels.
    """
    if not (photocurrent > 0 and v_start > v_stop):
        raise MeasurementError(f"photocurrent {photocurrent} A must be positive and "
                               f"{v_start} V must lie above {v_stop} V")
    leak = lambda v: leak_current * math.exp(v / leak_voltage)
    charge, _ = quad(lambda v: leak(v) / (photocurrent + leak(v)), v_stop, v_start)
    time, _ = quad(lambda v: 1 / (photocurrent + leak(v)), v_stop, v_start)
    return charge / time


# Comparator and latch delay

def delay_curve(slope, delay_fixed, delay_scale, delay_power):
    """Delay (s) from the Vtrip crossing to stop against pd's slope (V/s)."""
    return delay_fixed + delay_scale * (np.asarray(slope, dtype=float) / SLOPE_UNIT) ** -delay_power


def fit_delay(slope, delay):
    """delay_fixed (s), delay_scale (s) and delay_power, and the largest residual (s)."""
    slope, delay = _points(slope, delay, 3, "delay curve")
    if not (np.all(slope > 0) and np.all(delay > 0)):
        raise MeasurementError("delay curve: slopes and delays must be positive")

    # Fit in ns and V/us
    units = slope / SLOPE_UNIT
    nanoseconds = delay / NANOSECOND
    model = lambda x, fixed, scale, power: fixed + scale * x ** -power
    start = (0.5 * nanoseconds.min(), 0.5 * nanoseconds.min(), 0.5)
    try:
        (fixed, scale, power), _ = curve_fit(model, units, nanoseconds, p0=start,
                                             bounds=([0, 0, 0], [1e4, 1e4, 4]))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"delay curve fit failed: {error}") from None
    residual = np.max(np.abs(model(units, fixed, scale, power) - nanoseconds)) * NANOSECOND
    return (float(fixed * NANOSECOND), float(scale * NANOSECOND), float(power)), float(residual)


# Photocurrents by the conversion formula

def formula_code(photocurrent, reset, leak, vtrip, c_d, fclk):
    """(V_PD0 - Vtrip) C_D fclk / I_D (LSB), with V_PD0 from the reset curve and I_D holding
    the mean leakage."""
    v_pd0 = float(reset_curve(photocurrent, *reset))
    if not v_pd0 > vtrip:
        raise MeasurementError(
            f"V_PD0 {v_pd0:.4g} V at {photocurrent:.4g} A lies below Vtrip {vtrip:.4g} V")
    current = photocurrent + mean_leakage(photocurrent, v_pd0, vtrip, *leak)
    return (v_pd0 - vtrip) * c_d * fclk / current


def photocurrent_for_code(code, reset, leak, vtrip, c_d, fclk):
    """Photocurrent (A) whose formula code is code, between 1 pA and 10 uA."""
    low, high = 1e-12, 1e-5

    # Count a current that pulls V_PD0 below Vtrip as giving no code
    def error(current):
        if not float(reset_curve(current, *reset)) > vtrip:
            return -code
        return formula_code(current, reset, leak, vtrip, c_d, fclk) - code

    if not error(low) > 0 > error(high):
        raise MeasurementError(f"no photocurrent between {low} and {high} A gives code {code}")
    return brentq(error, low, high, xtol=1e-22, rtol=1e-12)


def photocurrents_for_codes(lowest, highest, count, reset, leak, vtrip, c_d, fclk):
    """count photocurrents (A) whose I_D lies evenly in 1/I_D from code highest to code lowest."""
    if not (0 < lowest < highest and count >= 2):
        raise ValueError(f"need 0 < {lowest} < {highest} and two or more points")
    total = lambda current: current + mean_leakage(
        current, float(reset_curve(current, *reset)), vtrip, *leak)
    ends = [total(photocurrent_for_code(code, reset, leak, vtrip, c_d, fclk))
            for code in (highest, lowest)]
    currents = []
    for inverse in np.linspace(1 / ends[0], 1 / ends[1], count):
        target = 1 / inverse
        currents.append(brentq(lambda current: total(current) - target, target * 1e-3, target,
                               xtol=1e-22, rtol=1e-12))
    return np.array(currents)


# Linearity

def best_fit_inl(codes, currents):
    """Largest |code - line| (LSB) about the least-squares line of code against 1/I_D, and the
    residuals."""
    codes, currents = _points(codes, currents, 3, "INL")
    if not np.all(currents > 0):
        raise MeasurementError("INL: currents must be positive")
    inverse = 1 / currents
    if np.ptp(inverse) == 0:
        raise MeasurementError("INL: every current is the same")
    slope, offset = np.polyfit(inverse, codes, 1)
    residuals = codes - (slope * inverse + offset)
    return float(np.max(np.abs(residuals))), residuals


# Model runs

def parse_frames(text, photocurrents):
    """One dict a frame from the model's output, which must hold every frame in order."""
    photocurrents = np.asarray(photocurrents, dtype=float)
    frames = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("frame"):
            continue
        match = FRAME_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"model output line {number} is garbled: {line!r}")
        index, photocurrent, code, analog, v_pd0, crossing, trip, tripped = match.groups()
        try:
            values = [float(token) for token in (photocurrent, analog, v_pd0, crossing, trip)]
        except ValueError:
            raise MeasurementError(
                f"model output line {number} holds a word for a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"model output line {number} holds NaN or infinity: {line!r}")
        if int(index) != len(frames):
            raise MeasurementError(
                f"model output line {number} is frame {index}, expected {len(frames)}")
        frames.append({"photocurrent": values[0], "code": int(code), "analog": values[1],
                       "v_pd0": values[2], "crossing_time": values[3], "trip_time": values[4],
                       "tripped": tripped == "1"})
    if len(frames) != photocurrents.size:
        raise MeasurementError(
            f"model printed {len(frames)} frames for {photocurrents.size} photocurrents")
    for index, (frame, current) in enumerate(zip(frames, photocurrents)):
        if not math.isclose(frame["photocurrent"], current, rel_tol=1e-5):
            raise MeasurementError(
                f"frame {index} ran {frame['photocurrent']:.6g} A, not {current:.6g} A")
    return frames


def run_model(binary, figures, photocurrents, folder, name="model"):
    """Frames of the model binary at the given figures, one a photocurrent (A)."""
    binary, folder = Path(binary), Path(folder)
    if not binary.is_file():
        raise MeasurementError(f"missing {binary}; run make model")
    frames_path = folder / f"{name}_frames.txt"
    frames_path.write_text("".join(f"{current:.10g}\n" for current in photocurrents))
    command = [str(binary.resolve()), f"+frames={frames_path.name}", *figures.plusargs()]
    print(f"  model {name}, {len(photocurrents)} frames", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        detail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise MeasurementError(
            f"model {name} failed with exit {result.returncode}: {'; '.join(detail)}")
    return parse_frames(result.stdout, photocurrents)
