import numpy as np
import pytest

from measure.settle import NEVER_US, settle_time_us

RAMP_END = 10e-6


def record(tau_s, final, stop=60e-6):
    """Ramp to half the final value, then an exponential approach."""
    time = np.linspace(0, stop, 6001)
    value = 0.5 * final * time / RAMP_END
    after = time >= RAMP_END
    value[after] = final * (1 - 0.5 * np.exp(-(time[after] - RAMP_END) / tau_s))
    return time, value


def test_exponential_settles_at_known_time():
    # half the final value at the ramp end, tau 2 us: within 2 % after tau ln(25)
    time, value = record(2e-6, 80e-6)
    settle = settle_time_us(time, value, RAMP_END, 5e-6, 0.02, 80e-6, 0.25)
    assert settle == pytest.approx(2 * np.log(25), abs=0.02)


def test_slower_tail_settles_later_in_either_order():
    fast = record(1e-6, 80e-6)
    slow = record(3e-6, 80e-6)
    times = [settle_time_us(*r, RAMP_END, 5e-6, 0.02, 80e-6, 0.25) for r in (fast, slow)]
    assert times[0] < times[1]
    assert max(times) == pytest.approx(3 * np.log(25), abs=0.02)
    assert max(reversed(times)) == max(times)


def test_dead_bias_is_never():
    time = np.linspace(0, 60e-6, 601)
    value = np.zeros_like(time)
    assert settle_time_us(time, value, RAMP_END, 5e-6, 0.02, 80e-6, 0.25) == NEVER_US


def test_half_started_bias_is_never():
    time, value = record(1e-6, 40e-6)
    assert settle_time_us(time, value, RAMP_END, 5e-6, 0.02, 80e-6, 0.25) == NEVER_US


def test_still_moving_at_the_end_is_never():
    time = np.linspace(0, 60e-6, 601)
    value = 80e-6 * time / 60e-6
    assert settle_time_us(time, value, RAMP_END, 5e-6, 0.02, 80e-6, 0.25) == NEVER_US


def test_garbled_records_raise():
    time, value = record(1e-6, 80e-6)
    with pytest.raises(ValueError):
        settle_time_us(time[:-1], value, RAMP_END, 5e-6, 0.02, 80e-6, 0.25)
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        settle_time_us(time, bad, RAMP_END, 5e-6, 0.02, 80e-6, 0.25)
    with pytest.raises(ValueError):
        settle_time_us(time[:50], value[:50], RAMP_END, 5e-6, 0.02, 80e-6, 0.25)
