"""Noise integration of the model, on densities with known integrals."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import noise  # noqa: E402

FREQUENCY = np.logspace(2, 11, 181)


def test_white_density():
    print("10 nV/rtHz from 1 kHz to 1 GHz: 10 nV sqrt(1 GHz - 1 kHz)")
    density = np.full_like(FREQUENCY, 10e-9)
    assert noise.integrated(FREQUENCY, density, 1e3, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_density():
    print("K^2/f from 1 kHz to 1 MHz: K sqrt(ln 1000)")
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.integrated(FREQUENCY, density, 1e3, 1e6) == pytest.approx(1e-6 * math.sqrt(math.log(1e3)), rel=0.01)


def test_band_edges_between_points():
    print("a band whose edges fall between points")
    density = np.full_like(FREQUENCY, 1e-9)
    assert noise.integrated(FREQUENCY, density, 1.5e3, 2.5e9) == pytest.approx(1e-9 * math.sqrt(2.5e9 - 1.5e3), rel=1e-9)


@pytest.mark.parametrize("frequency, density, low, high", [
    (FREQUENCY, np.full_like(FREQUENCY, 1e-9), 10.0, 1e9),
    (FREQUENCY, np.full_like(FREQUENCY, 1e-9), 1e3, 1e12),
    (FREQUENCY[::-1], np.full_like(FREQUENCY, 1e-9), 1e3, 1e9),
    (FREQUENCY, np.full_like(FREQUENCY, np.nan), 1e3, 1e9),
    (FREQUENCY, np.zeros_like(FREQUENCY), 1e3, 1e9),
    (FREQUENCY[:5], np.full(4, 1e-9), 1e3, 1e4),
])
def test_unusable_spectra(frequency, density, low, high):
    print("a band outside the points, falling frequencies, a number that is not finite, no density, unequal lengths")
    with pytest.raises(ValueError):
        noise.integrated(frequency, density, low, high)


def test_integration_time_of_ramps():
    print("FIRE_B falls at 1 ns, the outputs' mean ramps 0 to 0.6 V over 1-1.6 ns: 0.3 V is reached 0.3 ns after it")
    time = np.linspace(0, 3e-9, 3001)
    fire_b = np.where(time < 1e-9, 1.2, 0.0)
    middle = np.clip((time - 1e-9) / 0.6e-9, 0, 1) * 0.6
    assert noise.integration_time(time, fire_b, middle + 0.01, middle - 0.01, 0.3, 1.2) == pytest.approx(0.3e-9, abs=2e-12)


def test_integration_time_without_its_edges():
    print("FIRE_B that rises instead of falling, and outputs that never reach the level")
    time = np.linspace(0, 3e-9, 3001)
    middle = np.clip((time - 1e-9) / 0.6e-9, 0, 1) * 0.6
    with pytest.raises(ValueError):
        noise.integration_time(time, np.where(time < 1e-9, 0.0, 1.2), middle, middle, 0.3, 1.2)
    with pytest.raises(ValueError):
        noise.integration_time(time, np.where(time < 1e-9, 1.2, 0.0), middle, middle, 0.7, 1.2)
