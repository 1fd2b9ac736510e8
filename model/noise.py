import numpy as np


def density_at(frequency, table_hz, table_v_rthz):
    """Density of a .noise table at any frequency, log-log between points, flat beyond."""
    table_hz = np.asarray(table_hz, dtype=float)
    table = np.asarray(table_v_rthz, dtype=float)
    frequency = np.clip(np.asarray(frequency, dtype=float), table_hz[0], table_hz[-1])
    if np.all(table > 0):
        return np.exp(np.interp(np.log(frequency), np.log(table_hz), np.log(table)))
    return np.interp(frequency, table_hz, table)


def shaped_noise(rng, points, rate_hz, table_hz, table_v_rthz):
    """A record of input-referred noise, one sample per clock, with the table's density.

    White Gaussian bins are weighted by the density and brought back by an
    inverse FFT. A sample held over a clock has one-sided density 2 sigma^2 / f_s,
    so each bin's variance is scaled to give exactly that. The record is
    periodic in its own length, which suits a coherent record.
    """
    if points < 2:
        return np.zeros(points)
    frequency = np.fft.rfftfreq(points, 1.0 / rate_hz)
    density = density_at(frequency, table_hz, table_v_rthz)
    density[0] = 0.0
    bins = rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency))

    # one-sided S(f) = 2 |X_k|^2 / (N f_s) for X_k of an N-point record
    scale = density * np.sqrt(points * rate_hz / 2) / np.sqrt(2)
    if points % 2 == 0:
        # the Nyquist bin is real, so it carries its variance in one part
        bins[-1] = rng.standard_normal() * np.sqrt(2)
    return np.fft.irfft(bins * scale, n=points)
