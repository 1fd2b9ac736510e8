from pathlib import Path

import numpy as np
import pytest

from measure.agreement import agreement_pct, state_at, window_means

CASES = Path(__file__).parent / "cases"


# STATE AT THE FIRST CLOCK
def test_state_between_two_points():
    y1, y2 = state_at(CASES / "integrators_start.txt", 11e-9)
    assert y1 == pytest.approx(0.35)
    assert y2 == pytest.approx(-0.024)


def test_state_keeps_each_column_in_its_place():
    y1, y2 = state_at(CASES / "integrators_start.txt", 0.0)
    assert (y1, y2) == pytest.approx((0.30, -0.020))
    assert state_at(CASES / "integrators_start.txt", 20e-9) == pytest.approx((0.40, -0.028))


def test_state_outside_the_run_fails():
    with pytest.raises(ValueError):
        state_at(CASES / "integrators_start.txt", 1e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "wrdata_complex.txt", "no_such_file.txt"])
def test_state_from_a_bad_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        state_at(CASES / name, 11e-9)


def test_state_needs_both_integrators():
    with pytest.raises(ValueError):
        state_at(CASES / "integrator_ac.txt", 11e-9)


# AGREEMENT
def test_agreement_is_model_less_transistors():
    model = np.array([1, 0, 0, 0] * 128)            # mean 0.25
    transistors = np.array([1, 0, 0, 0, 1, 0, 0, 0] * 63 + [1, 1, 0, 0, 1, 0, 0, 0])   # mean 0.25 + 1/512
    assert agreement_pct(model, transistors) == pytest.approx(-100 / 512)
    assert agreement_pct(transistors, model) == pytest.approx(100 / 512)


def test_agreement_of_a_full_scale_difference():
    assert agreement_pct(np.ones(512, dtype=int), -np.ones(512, dtype=int)) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistors", [
    (np.zeros(512, dtype=int), np.zeros(511, dtype=int)),
    (np.array([], dtype=int), np.array([], dtype=int)),
    (np.full(512, 2), np.zeros(512, dtype=int)),
    (np.zeros(512, dtype=int), np.full(512, 0.5)),
])
def test_agreement_refuses_bad_windows(model, transistors):
    with pytest.raises(ValueError):
        agreement_pct(model, transistors)


# WINDOWS
def test_window_means_after_the_settle():
    codes = np.concatenate([np.full(64, -1), np.tile([1, 0, 0, 0], 128), np.tile([1, 1, 0, 0], 128)])
    assert window_means(codes, 64, 512, 2) == pytest.approx([0.25, 0.5])


def test_short_record_fails():
    with pytest.raises(ValueError):
        window_means(np.zeros(64 + 512 * 32 - 1, dtype=int), 64, 512, 32)
