import numpy as np

from measure.spice_io import read_wrdata


def sample_codes(time, up, dn, first_edge_s, period_s, count, threshold_v):
    """Code (+1, 0, -1) at mid-period after each of `count` rising clock edges."""
    if count < 1:
        raise ValueError("no clocks to sample")
    instants = first_edge_s + (np.arange(count) + 0.5) * period_s
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"samples span {instants[0]:.4g} to {instants[-1]:.4g} s, run covers {time[0]:.4g} to {time[-1]:.4g} s")
    up_level = np.interp(instants, time, up)
    dn_level = np.interp(instants, time, dn)
    up_bits = up_level > threshold_v
    dn_bits = dn_level > threshold_v
    if np.any(up_bits & dn_bits):
        raise ValueError("UP and DN asserted together")
    return up_bits.astype(int) - dn_bits.astype(int)


def mean_error(codes, input_fs):
    """Signed error of the bitstream mean, in % of full scale."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("empty bitstream")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise ValueError("codes outside -1, 0, 1")
    return 100.0 * (codes.mean() - input_fs)


def codes_from_run(path, first_edge_s, period_s, count, vdd):
    """Codes of the first `count` clocks of a wrdata file of v(up) and v(dn)."""
    (time, up), (time_dn, dn) = read_wrdata(path, pairs=2)
    if not np.array_equal(time, time_dn):
        raise ValueError(f"{path}: up and dn on different time points")
    return sample_codes(time, up, dn, first_edge_s, period_s, count, vdd / 2)


def mean_error_from_run(path, first_edge_s, period_s, settle, count, input_fs, vdd):
    """Bitstream mean error from a wrdata file of v(up) and v(dn)."""
    codes = codes_from_run(path, first_edge_s + settle * period_s, period_s, count, vdd)
    return codes, mean_error(codes, input_fs)


# START-UP
# The loop follows its input once every later moving mean of WINDOW codes lies within
# TOLERANCE_FS of it. Held overload codes (+1 or -1 for tens of clocks) fail that by
# 0.75 FS or more at 0.25 FS input, while a converting second-order loop stays within
# about 0.1 FS over 32 clocks.
FOLLOW_WINDOW = 32
FOLLOW_TOLERANCE_FS = 0.2


def first_valid_clock(codes, input_fs, window=FOLLOW_WINDOW, tolerance_fs=FOLLOW_TOLERANCE_FS):
    """Index of the first clock after which the code follows the input, or None if it never does."""
    codes = np.asarray(codes)
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise ValueError("codes outside -1, 0, 1")
    if window < 1 or codes.size < 2 * window:
        raise ValueError(f"{codes.size} codes are too few for a {window}-clock window")
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    off = np.nonzero(np.abs(means - input_fs) > tolerance_fs)[0]
    if off.size == 0:
        return 0
    first = int(off[-1]) + 1
    if first > means.size - window:
        return None
    return first
