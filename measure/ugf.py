import numpy as np


def unity_gain_hz(frequency, magnitude):
    """Frequency where |H| first falls through 1, interpolated log-log.

    Refuses a table whose magnitude never falls through unity.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 2:
        raise ValueError("ac table needs two equal columns of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("ac table holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("ac frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise ValueError("ac magnitude must be positive")

    falling = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(falling) == 0:
        raise ValueError(f"|H| does not fall through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = falling[0]
    if magnitude[k] == 1.0:
        return float(frequency[k])

    log_f0, log_f1 = np.log(frequency[k]), np.log(frequency[k + 1])
    log_m0, log_m1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    return float(np.exp(log_f0 + (log_f1 - log_f0) * log_m0 / (log_m0 - log_m1)))
