import numpy as np
import pytest

from measure.bitstream import first_valid_clock, mean_error, mean_error_from_run, sample_codes

PERIOD = 781.25e-9
FIRST_EDGE = 11e-9
VDD = 3.3


def waveforms(codes, delay=20e-9, edge=1e-9):
    """UP and DN as an NRZ code that changes `delay` after each rising clock edge."""
    time = [0.0]
    up = [0.0]
    dn = [0.0]
    for n, code in enumerate(codes):
        start = FIRST_EDGE + n * PERIOD + delay
        time += [start, start + edge]
        up += [up[-1], VDD if code == 1 else 0.0]
        dn += [dn[-1], VDD if code == -1 else 0.0]
    end = FIRST_EDGE + len(codes) * PERIOD + PERIOD
    time.append(end)
    up.append(up[-1])
    dn.append(dn[-1])
    return np.array(time), np.array(up), np.array(dn)


def test_sampled_codes_match_the_pattern():
    pattern = [1, 0, 0, 0, -1, 0, 1, 1]
    codes = sample_codes(*waveforms(pattern), FIRST_EDGE, PERIOD, len(pattern), VDD / 2)
    assert list(codes) == pattern


def test_quarter_scale_pattern_has_no_error():
    pattern = [1, 0, 0, 0] * 128
    codes = sample_codes(*waveforms(pattern), FIRST_EDGE, PERIOD, 512, VDD / 2)
    assert mean_error(codes, 0.25) == pytest.approx(0.0, abs=1e-12)


def test_error_sign_and_scale():
    # a mean of 0.5 against 0.25 FS is +25 % FS, a mean of 0 is -25 % FS
    assert mean_error([1, 1, 0, 0], 0.25) == pytest.approx(25.0)
    assert mean_error([1, -1, 0, 0], 0.25) == pytest.approx(-25.0)
    assert mean_error([-1, 0, 0, 0], -0.25) == pytest.approx(0.0)


def test_sampling_uses_the_decided_code_not_the_old_one():
    # sampling at the clock edge would read the previous code, one clock late
    pattern = [1, -1] * 8
    codes = sample_codes(*waveforms(pattern), FIRST_EDGE, PERIOD, len(pattern), VDD / 2)
    assert list(codes) == pattern


def test_garbled_inputs_raise(tmp_path):
    time, up, dn = waveforms([1, 0, -1])
    with pytest.raises(ValueError):
        mean_error([], 0.25)
    with pytest.raises(ValueError):
        mean_error([1, 2, 0], 0.25)
    with pytest.raises(ValueError):
        sample_codes(time, up, up, FIRST_EDGE, PERIOD, 3, VDD / 2)    # UP and DN together
    with pytest.raises(ValueError):
        sample_codes(time, up, dn, FIRST_EDGE, PERIOD, 10, VDD / 2)   # past the end of the run
    with pytest.raises(ValueError):
        sample_codes(time, up, dn, FIRST_EDGE, PERIOD, 0, VDD / 2)
    with pytest.raises(FileNotFoundError):
        mean_error_from_run(tmp_path / "codes.txt", FIRST_EDGE, PERIOD, 0, 3, 0.25, VDD)
    (tmp_path / "codes.txt").write_text("1e-9 0.0 1e-9\n")
    with pytest.raises(ValueError):
        mean_error_from_run(tmp_path / "codes.txt", FIRST_EDGE, PERIOD, 0, 3, 0.25, VDD)


def test_mean_from_a_wrdata_file(tmp_path):
    pattern = [0, 0, 1, 0, 0, 0] + [1, 0, 0, 0] * 4
    time, up, dn = waveforms(pattern)
    rows = np.column_stack([time, up, time, dn])
    np.savetxt(tmp_path / "codes.txt", rows)
    codes, error = mean_error_from_run(tmp_path / "codes.txt", FIRST_EDGE, PERIOD, 6, 16, 0.25, VDD)
    assert len(codes) == 16
    assert error == pytest.approx(0.0, abs=1e-12)


def test_first_valid_clock_after_a_held_overload():
    # Windows from clock 32 on hold at most eight overload codes, 0.4375 at most
    codes = [1] * 40 + [1, 0, 0, 0] * 30
    assert first_valid_clock(codes, 0.25) == 32
    assert first_valid_clock([-code for code in codes], -0.25) == 32


def test_first_valid_clock_sees_the_sign_of_the_held_code():
    # Codes held at -1 pull the window mean away from +0.25 twice as fast as zeros
    codes = [-1] * 10 + [1, 0, 0, 0] * 30
    assert first_valid_clock(codes, 0.25) == 5
    assert first_valid_clock([0] * 10 + [1, 0, 0, 0] * 30, 0.25) == 0


def test_first_valid_clock_none_when_the_loop_stops_following():
    assert first_valid_clock([1, 0, 0, 0] * 30 + [1] * 40, 0.25) is None
    assert first_valid_clock([1] * 160, 0.25) is None


def test_first_valid_clock_refuses_garbled_codes():
    with pytest.raises(ValueError):
        first_valid_clock([1, 0, 2, 0] * 20, 0.25)
    with pytest.raises(ValueError):
        first_valid_clock([1, 0, 0, 0] * 10, 0.25)          # fewer than two windows
