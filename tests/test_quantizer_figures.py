import math

import numpy as np
import pytest

from measure.quantizer import crossing, half_time, hysteresis, ramp_trips, sample, transition_time

STEP = 0.5e-3


def ramp(start, step, edges):
    n = np.arange(2 * edges)
    return start + np.where(n < edges, n, 2 * edges - 1 - n) * step


def decide(inputs, rising_trip, falling_trip, above=True):
    """Comparator with hysteresis: it changes only past the trip of the input's direction."""
    state = int((inputs[0] > rising_trip) == above)
    out = []
    for value in inputs:
        if above:
            state = 1 if value > rising_trip else (0 if value < falling_trip else state)
        else:
            state = 0 if value < falling_trip else (1 if value > rising_trip else state)
        out.append(state)
    return np.array(out)


# TRIPS AND HYSTERESIS
def test_upper_comparator_trips_and_width():
    inputs = ramp(35.25e-3, STEP, 18)
    rising, falling = ramp_trips(inputs, decide(inputs, 40.1e-3, 38.6e-3))
    assert rising == pytest.approx(40.0e-3)
    assert falling == pytest.approx(38.5e-3)
    trip, width = hysteresis(rising, falling)
    assert trip == pytest.approx(39.25e-3)
    assert width == pytest.approx(1.5e-3)


def test_lower_comparator_on_a_falling_ramp():
    inputs = ramp(-35.25e-3, -STEP, 18)
    decisions = decide(inputs, -38.6e-3, -40.1e-3, above=False)
    assert decisions[0] == 1 and decisions[17] == 0
    rising, falling = ramp_trips(inputs, decisions)
    assert rising == pytest.approx(-38.5e-3)
    assert falling == pytest.approx(-40.0e-3)
    trip, width = hysteresis(rising, falling)
    assert trip == pytest.approx(-39.25e-3)
    assert width == pytest.approx(1.5e-3)


def test_no_hysteresis_reads_zero_width():
    inputs = ramp(35.25e-3, STEP, 18)
    rising, falling = ramp_trips(inputs, decide(inputs, 39.9e-3, 39.9e-3))
    assert hysteresis(rising, falling) == pytest.approx((40.0e-3, 0.0))


def test_ramp_without_a_trip_fails():
    inputs = ramp(35.25e-3, STEP, 18)
    with pytest.raises(ValueError):
        ramp_trips(inputs, np.zeros(36, dtype=int))


def test_chattering_decision_fails():
    inputs = ramp(35.25e-3, STEP, 18)
    decisions = decide(inputs, 39.9e-3, 39.9e-3)
    decisions[3] = 1
    with pytest.raises(ValueError):
        ramp_trips(inputs, decisions)


@pytest.mark.parametrize("decisions", [np.full(36, 2), np.zeros(35, dtype=int)])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        ramp_trips(ramp(35.25e-3, STEP, 18), decisions)


def test_ramp_that_never_turns_fails():
    inputs = 35e-3 + np.arange(36) * STEP
    with pytest.raises(ValueError):
        ramp_trips(inputs, (inputs > 40e-3).astype(int))


# EDGES AND TIMES
def linear_step(t0, duration, low, high, stop=100e-9, points=2001):
    time = np.linspace(0, stop, points)
    return time, low + (high - low) * np.clip((time - t0) / duration, 0, 1)


def test_crossing_direction():
    time, value = linear_step(10e-9, 10e-9, 0.0, 3.3)
    assert crossing(time, value, 1.65, 0, 100e-9, True) == pytest.approx(15e-9)
    with pytest.raises(ValueError):
        crossing(time, value, 1.65, 0, 100e-9, False)
    time, value = linear_step(10e-9, 10e-9, 3.3, 0.0)
    assert crossing(time, value, 1.65, 0, 100e-9, False) == pytest.approx(15e-9)


def test_crossing_outside_the_window_is_not_found():
    time, value = linear_step(10e-9, 10e-9, 0.0, 3.3)
    with pytest.raises(ValueError):
        crossing(time, value, 1.65, 20e-9, 100e-9, True)


def test_ten_ninety_of_a_linear_step():
    time, value = linear_step(10e-9, 10e-9, 0.0, -1.0)
    assert transition_time(time, value, 0, 100e-9) == pytest.approx(8e-9)
    time, value = linear_step(10e-9, 5e-9, -1.0, 0.0)
    assert transition_time(time, value, 0, 100e-9) == pytest.approx(4e-9)


def test_ten_ninety_of_a_first_order_step():
    tau = 2e-9
    time = np.linspace(0, 100e-9, 20001)
    value = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / tau), 0.0)
    assert transition_time(time, value, 0, 100e-9) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_flat_trace_has_no_transition():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        transition_time(time, np.full(101, 0.5), 0, 100e-9)


def test_half_time_of_a_first_order_lag():
    tau = 20e-9
    time = np.linspace(0, 400e-9, 40001)
    value = np.where(time > 100e-9, -0.3 * (1 - np.exp(-(time - 100e-9) / tau)), 0.0)
    assert half_time(time, value, 100e-9, 395e-9) == pytest.approx(tau * math.log(2), rel=1e-3)


def test_sample_outside_the_trace_fails():
    time, value = linear_step(10e-9, 10e-9, 0.0, 1.0)
    with pytest.raises(ValueError):
        sample(time, value, [50e-9, 200e-9])


def test_non_finite_trace_fails():
    time, value = linear_step(10e-9, 10e-9, 0.0, 1.0)
    value[5] = np.nan
    with pytest.raises(ValueError):
        transition_time(time, value, 0, 100e-9)
