from dataclasses import dataclass

import numpy as np

from model.loop import BAND_HZ, FS_HZ, coherent_tone

SIGNAL_HALF_WIDTH = 3       # Hann main lobe and one bin either side
DC_BINS = 3
SETTLE_CLOCKS = 64
WINDOW_CLOCKS = 512
WINDOW_COUNT = 32


@dataclass
class ToneRecord:
    sndr_db: float
    amplitude: float        # tone peak, in codes (1 = full scale)
    tone_hz: float
    tone_bin: int
    peak_bin: int
    points: int
    window: str = "Hann"

    def describe(self):
        return ("SNDR %.2f dB, tone %.1f Hz (bin %d) at %.4f FS, %d points, %s window, signal over +-%d bins, "
                "noise from bin %d to %.0f Hz"
                % (self.sndr_db, self.tone_hz, self.tone_bin, self.amplitude, self.points, self.window,
                   SIGNAL_HALF_WIDTH, DC_BINS, BAND_HZ))


def _codes(codes, least):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < least:
        raise ValueError("record needs at least %d codes, got %d" % (least, codes.size))
    if not np.all(np.isfinite(codes)):
        raise ValueError("record is not finite")
    return codes


def tone_record(codes, tone_hz, band_hz=BAND_HZ):
    """SNDR and tone amplitude of a coherent record, Hann window.

    The tone's power is summed over +-3 bins around its bin, and the noise over
    bins 3 up to the band edge less that. For a coherent tone the Hann window
    puts all its power in three bins, so the amplitude is 2 sqrt(P / (N sum w^2)).
    """
    codes = _codes(codes, 64)
    points = len(codes)
    bin_hz = FS_HZ / points
    tone_bin = int(round(tone_hz / bin_hz))
    band_bin = int(band_hz / bin_hz)
    if abs(tone_bin * bin_hz - tone_hz) > 1e-6 * bin_hz:
        raise ValueError("tone %.3f Hz is not coherent with %d points" % (tone_hz, points))
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone_bin <= band_bin - SIGNAL_HALF_WIDTH:
        raise ValueError("tone bin %d is not inside the band's bins" % tone_bin)

    window = np.hanning(points)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    signal_bins = slice(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    signal = spectrum[signal_bins].sum()
    noise = spectrum[DC_BINS:band_bin + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no tone or no in-band noise")
    amplitude = 2 * np.sqrt(signal / (points * np.sum(window**2)))
    peak_bin = DC_BINS + int(np.argmax(spectrum[DC_BINS:band_bin + 1]))
    return ToneRecord(10 * np.log10(signal / noise), amplitude, tone_hz, tone_bin, peak_bin, points)


def in_band_noise_rms(codes, tone_hz=None, band_hz=BAND_HZ):
    """Rms of the codes' in-band noise (tone bins left out), in codes."""
    codes = _codes(codes, 64)
    points = len(codes)
    window = np.hanning(points)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    band_bin = int(band_hz * points / FS_HZ)
    keep = np.zeros(len(spectrum), dtype=bool)
    keep[DC_BINS:band_bin + 1] = True
    if tone_hz is not None:
        tone_bin = int(round(tone_hz * points / FS_HZ))
        keep[tone_bin - SIGNAL_HALF_WIDTH:tone_bin + SIGNAL_HALF_WIDTH + 1] = False
    # one-sided power of a Hann-windowed record; bins left out are filled at the mean
    power = 2 * spectrum[keep].sum() / (points * np.sum(window**2))
    return np.sqrt(power * (band_bin + 1 - DC_BINS) / keep.sum())


def dc_error_pct(codes, u_v, full_scale_v=1.0, settle=SETTLE_CLOCKS, window=WINDOW_CLOCKS):
    """Signed error of the mean code over one window after the settle, in % FS."""
    codes = _codes(codes, settle + window)
    return 100.0 * (codes[settle:settle + window].mean() - u_v / full_scale_v)


def window_statistics(codes, u_v, full_scale_v=1.0, settle=SETTLE_CLOCKS, window=WINDOW_CLOCKS,
                      count=WINDOW_COUNT):
    """Mean, spread (sample standard deviation) and extremes of consecutive window errors, % FS."""
    codes = _codes(codes, settle + window * count)
    errors = np.array([dc_error_pct(codes, u_v, full_scale_v, settle + k * window, window)
                       for k in range(count)])
    return {"mean_pct": float(errors.mean()), "spread_pct": float(errors.std(ddof=1)),
            "min_pct": float(errors.min()), "max_pct": float(errors.max()), "windows": count,
            "window_clocks": window, "errors_pct": errors}


__all__ = ["ToneRecord", "coherent_tone", "dc_error_pct", "in_band_noise_rms", "tone_record",
           "window_statistics"]
