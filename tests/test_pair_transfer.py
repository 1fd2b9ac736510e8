import numpy as np
import pytest

from measure.pair import pair_transfer


def tanh_sweep(gain=7.3, swing=0.88, offset=0.0, span=0.4, points=401):
    x = np.linspace(-span, span, points)
    return x, swing * np.tanh(gain * (x - offset) / swing)


# KNOWN ANSWERS
def test_tanh_limit_offset_and_slope():
    x, y = tanh_sweep(offset=1.5e-3)
    result = pair_transfer(x, y)
    assert result["swing_v"] == pytest.approx(0.88, rel=5e-3)
    assert result["offset_v"] == pytest.approx(1.5e-3, abs=2e-5)
    assert result["slope"] == pytest.approx(7.3, rel=1e-3)


def test_offset_sign_follows_the_shift():
    x, y = tanh_sweep(offset=-2e-3)
    assert pair_transfer(x, y)["offset_v"] == pytest.approx(-2e-3, abs=2e-5)


def test_half_the_swing_reads_half():
    x, y = tanh_sweep(swing=0.44, gain=7.3)
    assert pair_transfer(x, y)["swing_v"] == pytest.approx(0.44, rel=5e-3)


# REFUSED SWEEPS
def test_sweep_that_ends_on_the_slope_fails():
    x, y = tanh_sweep(span=0.1)
    with pytest.raises(ValueError, match="flattens"):
        pair_transfer(x, y)


def test_inverted_output_fails():
    x, y = tanh_sweep()
    with pytest.raises(ValueError):
        pair_transfer(x, -y)


def test_falling_input_fails():
    x, y = tanh_sweep()
    with pytest.raises(ValueError):
        pair_transfer(x[::-1], y[::-1])


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_point_fails(bad):
    x, y = tanh_sweep()
    y[10] = bad
    with pytest.raises(ValueError):
        pair_transfer(x, y)


def test_short_or_ragged_sweep_fails():
    with pytest.raises(ValueError):
        pair_transfer([0.0, 1.0], [-1.0, 1.0])
    x, y = tanh_sweep()
    with pytest.raises(ValueError):
        pair_transfer(x, y[:-1])


def test_several_zero_crossings_fail():
    x, y = tanh_sweep()
    y[250:260] = -0.1
    with pytest.raises(ValueError):
        pair_transfer(x, y)
