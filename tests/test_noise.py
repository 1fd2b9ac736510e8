from pathlib import Path

import numpy as np
import pytest

from measure.noise import integrated_rms_uv
from measure.spice_io import read_wrdata

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_resistor_thermal_noise():
    ((frequency, density),) = read_wrdata(CASES / "resistor_noise.txt", pairs=1)
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (20e3 - 100)) * 1e6
    assert integrated_rms_uv(frequency, density) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(1.816, rel=1e-3)


def test_flicker_on_log_points():
    # 1/f power density K/f integrates to K ln(200), which an amplitude trapezoid misses
    frequency = np.logspace(1, 5, 401)
    density = np.sqrt(1e-14 / frequency)
    expected = np.sqrt(1e-14 * np.log(200)) * 1e6
    assert integrated_rms_uv(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_band_edges_between_points():
    # flat 10 nV/sqrt(Hz), points that miss both band edges
    frequency = np.array([50.0, 150.0, 15e3, 30e3])
    density = np.full(4, 10e-9)
    expected = 10e-9 * np.sqrt(20e3 - 100) * 1e6
    assert integrated_rms_uv(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_only_the_band_counts():
    # a large density outside the band must not leak in
    frequency = np.array([10.0, 100.0, 20e3, 100e3])
    density = np.array([1e-6, 10e-9, 10e-9, 1e-6])
    expected = 10e-9 * np.sqrt(19900) * 1e6
    assert integrated_rms_uv(frequency, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency", [
    np.logspace(np.log10(200), 5, 50),      # starts above 100 Hz
    np.logspace(1, np.log10(15e3), 50),     # stops below 20 kHz
])
def test_refuses_short_table(frequency):
    with pytest.raises(ValueError):
        integrated_rms_uv(frequency, np.full(len(frequency), 1e-8))


def test_refuses_garbled_table():
    frequency = np.logspace(1, 5, 10)
    with pytest.raises(ValueError):
        integrated_rms_uv(frequency[::-1], np.full(10, 1e-8))
    with pytest.raises(ValueError):
        integrated_rms_uv(frequency, np.full(9, 1e-8))
    with pytest.raises(ValueError):
        integrated_rms_uv(frequency, np.r_[np.full(9, 1e-8), np.nan])
    with pytest.raises(ValueError):
        integrated_rms_uv(frequency, np.r_[np.full(9, 1e-8), -1e-8])
