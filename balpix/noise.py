# Temporal noise estimate

import math

import numpy as np

from balpix.errors import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError(
            f"spectrum needs two or more points, got shapes {frequency.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum holds NaN or infinity")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError("spectral density is negative")
    return frequency, density


def integrated_rms(frequency, density, low=None, high=None):
    """rms (V) of a noise density (V/sqrt(Hz)) integrated in power between low and high (Hz).

    The band must lie inside the spectrum. The density is interpolated in
    log-log between the points, which a decade sweep needs.
    """
    frequency, density = _spectrum(frequency, density)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum "
                               f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # Integrate power on a fine log grid
    grid = np.geomspace(low, high, 64 * max(1, math.ceil(math.log10(high / low))) + 1)
    power = np.exp(np.interp(np.log(grid), np.log(frequency),
                             np.log(np.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def input_referred_rms(frequency, output_density, input_density, low=None, high=None):
    """Input-referred rms (V): the output noise over the band divided by the low-frequency gain.

    The gain is output over input density at the lowest frequency, so the
    input noise is weighed by the amplifier's own bandwidth.
    """
    frequency, output_density = _spectrum(frequency, output_density)
    _, input_density = _spectrum(frequency, input_density)
    if not input_density[0] > 0:
        raise MeasurementError("input noise density is zero at the lowest frequency")
    gain = output_density[0] / input_density[0]
    return integrated_rms(frequency, output_density, low, high) / gain, float(gain)


def reset_noise(c_d, temperature):
    """rms (V) left on C_D (F) by a soft reset at temperature (C), kT/2C."""
    if not (c_d > 0 and temperature > -273.15):
        raise MeasurementError(f"C_D {c_d} F and temperature {temperature} C are not physical")
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / (2 * c_d))


def shot_noise(swing, c_d):
    """rms (V) of the discharge's shot noise, sqrt(q swing / C_D), with swing = V_PD0 - Vtrip."""
    if not (swing > 0 and c_d > 0):
        raise MeasurementError(f"swing {swing} V and C_D {c_d} F must be positive")
    return math.sqrt(CHARGE * swing / c_d)


def code_noise(code, swing, *parts):
    """Code sigma (LSB) at a code, from rms voltages (V) at the trip that add in power.

    The trip moves in time by v / slope, and the slope is swing / code in
    volts a clock period.
    """
    if not (code > 0 and swing > 0):
        raise MeasurementError(f"code {code} and swing {swing} V must be positive")
    if not parts or not all(math.isfinite(part) and part >= 0 for part in parts):
        raise MeasurementError(f"noise parts {parts} must be given, finite and not negative")
    return code * math.sqrt(sum(part ** 2 for part in parts)) / swing
