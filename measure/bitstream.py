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


def mean_error_from_run(path, first_edge_s, period_s, settle, count, input_fs, vdd):
    """Bitstream mean error from a wrdata file of v(up) and v(dn)."""
    (time, up), (time_dn, dn) = read_wrdata(path, pairs=2)
    if not np.array_equal(time, time_dn):
        raise ValueError(f"{path}: up and dn on different time points")
    codes = sample_codes(time, up, dn, first_edge_s + settle * period_s, period_s, count, vdd / 2)
    return codes, mean_error(codes, input_fs)
