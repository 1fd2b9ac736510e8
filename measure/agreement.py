import numpy as np

from measure.spice_io import read_wrdata


def state_at(path, instant_s):
    """Differential y1' and y2' at one instant, from a wrdata file of y1d and y2d."""
    (time, y1), (time_2, y2) = read_wrdata(path, pairs=2)
    if not np.array_equal(time, time_2):
        raise ValueError(f"{path}: y1' and y2' on different time points")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    if not time[0] <= instant_s <= time[-1]:
        raise ValueError(f"{path}: {instant_s:.4g} s outside {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(instant_s, time, y1)), float(np.interp(instant_s, time, y2))


def _codes(codes, what):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError(f"{what}: no codes")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise ValueError(f"{what}: codes outside -1, 0, 1")
    return codes


def agreement_pct(model_codes, transistor_codes):
    """Model's bitstream mean less the transistors' own over the same window, in % FS."""
    model_codes = _codes(model_codes, "model")
    transistor_codes = _codes(transistor_codes, "transistors")
    if model_codes.size != transistor_codes.size:
        raise ValueError(f"windows differ: {model_codes.size} model codes, {transistor_codes.size} transistor codes")
    return 100.0 * (model_codes.mean() - transistor_codes.mean())


def window_means(codes, settle, window, count):
    """Bitstream mean of each of count consecutive windows after settle clocks."""
    codes = _codes(codes, "record")
    if settle < 0 or window < 1 or count < 1:
        raise ValueError(f"bad windows: settle {settle}, window {window}, count {count}")
    needed = settle + window * count
    if codes.size < needed:
        raise ValueError(f"record of {codes.size} clocks, {needed} needed")
    return codes[settle:needed].reshape(count, window).mean(axis=1)
