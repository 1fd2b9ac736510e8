import numpy as np

NEVER_US = 1000.0


def settle_time_us(time, value, ramp_end_s, final_window_s, tolerance, design, design_tolerance):
    """Time after the ramp until the value stays within tolerance of its final value.

    The final value is the mean over the last final_window_s of the record. It must
    lie within design_tolerance of the design value, otherwise the bias is dead or
    half-started and NEVER_US is returned, as it is when the value never settles
    before the final window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("settling record needs rising times and equal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("settling record holds a non-finite value")
    if design == 0:
        raise ValueError("design value of zero")
    window_start = time[-1] - final_window_s
    if window_start <= ramp_end_s:
        raise ValueError("record ends before the final window")

    final = value[time >= window_start].mean()
    if abs(final - design) > design_tolerance * abs(design):
        return NEVER_US

    after = time >= ramp_end_s
    outside = np.abs(value - final) > tolerance * abs(final)
    late = after & outside
    if not late.any():
        return 0.0
    last = time[late][-1]
    if last >= window_start:
        return NEVER_US
    return (last - ramp_end_s) * 1e6
