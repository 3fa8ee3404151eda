# Noise estimate tests

import math

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.noise import (code_noise, input_referred_rms, integrated_rms, reset_noise,
                          shot_noise)


# Integration

def test_white_noise_gives_density_times_root_bandwidth():
    frequency = np.geomspace(1, 1e6, 121)
    density = np.full_like(frequency, 10e-9)
    rms = integrated_rms(frequency, density)
    print(f"white: {rms * 1e6:.4f} uV")
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-3)


def test_single_pole_gives_pi_over_two_noise_bandwidth():
    corner = 1e5
    frequency = np.geomspace(1, 1e11, 201)
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    rms = integrated_rms(frequency, density)
    assert rms == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * corner), rel=2e-3)


def test_band_limits_are_kept():
    frequency = np.geomspace(1, 1e6, 61)
    density = np.full_like(frequency, 1e-6)
    assert integrated_rms(frequency, density, 100, 200) == pytest.approx(1e-6 * 10, rel=1e-3)
    with pytest.raises(MeasurementError):
        integrated_rms(frequency, density, 0.1, 200)
    with pytest.raises(MeasurementError):
        integrated_rms(frequency, density, 200, 100)


def test_input_referred_divides_by_the_low_frequency_gain():
    frequency = np.geomspace(10, 1e9, 161)
    gain = 5000 / np.sqrt(1 + (frequency / 2e3) ** 2)
    input_density = np.full_like(frequency, 50e-9)
    rms, found = input_referred_rms(frequency, input_density * gain, input_density)
    assert found == pytest.approx(5000, rel=1e-4)
    assert rms == pytest.approx(50e-9 * math.sqrt(math.pi / 2 * 2e3), rel=2e-2)


def test_missing_empty_or_garbled_spectrum_fails():
    with pytest.raises(MeasurementError):
        integrated_rms([], [])
    with pytest.raises(MeasurementError):
        integrated_rms([1.0], [1e-9])
    with pytest.raises(MeasurementError):
        integrated_rms([1, 10, 100], [1e-9, float("nan"), 1e-9])
    with pytest.raises(MeasurementError):
        integrated_rms([10, 1, 100], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasurementError):
        integrated_rms([1, 10, 100], [1e-9, -1e-9, 1e-9])
    with pytest.raises(MeasurementError):
        input_referred_rms([1, 10], [1e-6, 1e-6], [0, 1e-9])


# Reset, shot and code noise

def test_reset_and_shot_noise_known_values():
    assert reset_noise(64e-15, 27) == pytest.approx(179.8e-6, rel=2e-3)
    assert shot_noise(1.66, 64e-15) == pytest.approx(2.039e-3, rel=2e-3)
    with pytest.raises(MeasurementError):
        reset_noise(0, 27)
    with pytest.raises(MeasurementError):
        shot_noise(-1.0, 64e-15)


def test_code_noise_scales_with_code_and_adds_in_power():
    assert code_noise(232, 1.66, 2e-3) == pytest.approx(232 * 2e-3 / 1.66, rel=1e-12)
    assert code_noise(24, 1.66, 3e-3, 4e-3) == pytest.approx(24 * 5e-3 / 1.66, rel=1e-12)
    with pytest.raises(MeasurementError):
        code_noise(128, 1.66)
    with pytest.raises(MeasurementError):
        code_noise(128, 0.0, 1e-3)
