import numpy as np

BAND_LOW_HZ = 100.0
BAND_HIGH_HZ = 20e3

# A table written with .noise dec N may stop a rounding error short of its end points
EDGE_TOLERANCE = 1e-6


def _check_table(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("noise table needs two equal columns of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise table holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    return frequency, density


def _power_at(frequency, power, at):
    """Power density at one frequency, interpolated log-log (linear where it is zero)."""
    k = int(np.clip(np.searchsorted(frequency, at), 1, len(frequency) - 1))
    f0, f1 = frequency[k - 1], frequency[k]
    p0, p1 = power[k - 1], power[k]
    if p0 <= 0 or p1 <= 0:
        return p0 + (p1 - p0) * (at - f0) / (f1 - f0)
    slope = np.log(p1 / p0) / np.log(f1 / f0)
    return p0 * (at / f0) ** slope


def integrated_rms_uv(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integrate a V/sqrt(Hz) density over [low, high] to an rms value in uV.

    The trapezoid runs on the power density against linear frequency, with
    the band edges interpolated, so log-spaced .noise points need no weights.
    """
    frequency, density = _check_table(frequency, density)
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"noise table spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    power = density**2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([_power_at(frequency, power, low)], power[inside],
                        [_power_at(frequency, power, high)]))
    total = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f))
    return float(np.sqrt(total) * 1e6)
