from pathlib import Path

import numpy as np
import pytest

from measure.spice_io import read_wrdata
from measure.ugf import unity_gain_hz

CASES = Path(__file__).parent / "cases"


def test_ngspice_integrator():
    # gm / (2 pi C) = 60.0 kHz, with a 159 Hz leak pole
    ((frequency, magnitude),) = read_wrdata(CASES / "integrator_ac.txt", pairs=1)
    gm, capacitance, resistance = 377e-6, 1e-9, 1e6
    pole = 1 / (2 * np.pi * resistance * capacitance)
    expected = pole * np.sqrt((gm * resistance) ** 2 - 1)
    assert unity_gain_hz(frequency, magnitude) == pytest.approx(expected, rel=1e-4)


def test_log_log_between_coarse_points():
    # ideal integrator on a decade grid, where linear interpolation would be far off
    frequency = np.array([1e3, 10e3, 100e3, 1e6])
    assert unity_gain_hz(frequency, 60e3 / frequency) == pytest.approx(60e3, rel=1e-12)


def test_first_falling_crossing():
    # a peak that rises through 1 before the real crossing
    frequency = np.array([1e3, 2e3, 4e3, 8e3, 16e3])
    magnitude = np.array([0.5, 2.0, 4.0, 2.0, 0.5])
    assert unity_gain_hz(frequency, magnitude) == pytest.approx(8e3 * np.sqrt(2), rel=1e-12)


def test_refuses_no_crossing():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(ValueError):
        unity_gain_hz(frequency, 10 * np.ones(41))
    with pytest.raises(ValueError):
        unity_gain_hz(frequency, 0.1 * np.ones(41))
    with pytest.raises(ValueError):
        unity_gain_hz(frequency, frequency / 1e4)    # rises through 1 only


def test_refuses_garbled_table():
    frequency = np.logspace(2, 6, 41)
    magnitude = 60e3 / frequency
    with pytest.raises(ValueError):
        unity_gain_hz(frequency[::-1], magnitude)
    with pytest.raises(ValueError):
        unity_gain_hz(frequency, magnitude[:-1])
    with pytest.raises(ValueError):
        unity_gain_hz(frequency, np.r_[magnitude[:-1], np.nan])
