from pathlib import Path

import numpy as np
import pytest

from volleyrx.noise import window_rms
from volleyrx.wrdata import read_table

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

# pair_white.txt holds sqrt(8kT*gamma/gm) from 1 Hz to 1 THz
TEMPERATURE = 300.0
GAMMA = 2 / 3
GM = 1e-3
WINDOW = 15.625e-9


def pair_white():
    table = read_table(CASES / "pair_white.txt", "frequency")
    return table["frequency"], table["inoise_spectrum"]


def test_white_pair_matches_device_formula():
    frequency, density = pair_white()
    expected = 4 * BOLTZMANN * TEMPERATURE * GAMMA / (GM * WINDOW)
    variance = window_rms(frequency, density, WINDOW) ** 2
    assert variance / expected == pytest.approx(1, rel=0.02)


def test_doubled_window_halves_variance():
    frequency, density = pair_white()
    single = window_rms(frequency, density, WINDOW) ** 2
    double = window_rms(frequency, density, 2 * WINDOW) ** 2
    assert double / single == pytest.approx(0.5, rel=0.01)


def test_white_density_gives_half_over_window():
    frequency = np.logspace(0, 12, 61)
    density = np.full_like(frequency, 3e-9)
    variance = window_rms(frequency, density, 100e-9) ** 2
    assert variance / (9e-18 / (2 * 100e-9)) == pytest.approx(1, rel=0.01)


def test_single_pole_density():
    # an exponential autocorrelation averaged over the window has a closed form
    level, pole = 1e-16, 20e6
    frequency = np.logspace(0, 13, 131)
    density = np.sqrt(level / (1 + (frequency / pole) ** 2))
    power = level * pole * np.pi / 2
    correlation = 1 / (2 * np.pi * pole)
    expected = 2 * power / WINDOW**2 * (
        correlation * WINDOW - correlation**2 * (1 - np.exp(-WINDOW / correlation)))
    variance = window_rms(frequency, density, WINDOW) ** 2
    assert variance / expected == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e9, 1e11), (1e11, 1e13)])
def test_band_above_window_is_suppressed(low, high):
    # density confined well above 1/T is weighted by the sinc^2 side lobes only
    frequency = np.geomspace(low, high, 41)
    density = np.full_like(frequency, 1e-9)
    variance = window_rms(frequency, density, WINDOW) ** 2
    expected = 1e-18 / (2 * (np.pi * WINDOW) ** 2) * (1 / low - 1 / high)
    assert variance / expected == pytest.approx(1, rel=0.02)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-9]),
    ([1.0, 1.0], [1e-9, 1e-9]),
    ([10.0, 1.0], [1e-9, 1e-9]),
    ([0.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 10.0], [1e-9, 0.0]),
    ([1.0, 10.0], [1e-9, -1e-9]),
])
def test_bad_spectrum_is_refused(frequency, density):
    with pytest.raises(ValueError):
        window_rms(frequency, density, WINDOW)
