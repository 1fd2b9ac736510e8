import numpy as np
import pytest

from model.loop import BAND_HZ, FS_HZ
from model.noise import density_at, shaped_noise
from model.quantizer import Quantizer
from model.spectrum import coherent_tone, dc_error_pct, in_band_noise_rms, tone_record, window_statistics


# SPECTRUM
def test_tone_record_of_a_known_sine_and_noise():
    points = 16384
    tone = coherent_tone(2e3, points)
    rng = np.random.default_rng(11)
    sigma = 1e-3
    samples = np.arange(points)
    record = 0.5 * np.sin(2 * np.pi * tone * samples / FS_HZ + 0.3) + sigma * rng.standard_normal(points)
    result = tone_record(record, tone)

    # white noise: in-band share of sigma^2 over 3 bins to the band edge
    band_bin = int(BAND_HZ * points / FS_HZ)
    noise = sigma**2 * (band_bin + 1 - 3 - 7) / (points / 2)
    assert result.tone_bin == 25 and result.peak_bin == 25
    assert result.amplitude == pytest.approx(0.5, rel=1e-3)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.125 / noise), abs=0.3)
    assert "16384 points, Hann window" in result.describe()
    assert in_band_noise_rms(record, tone) == pytest.approx(sigma * np.sqrt((band_bin - 2) / (points / 2)), rel=0.05)


def test_tone_record_refuses_bad_records():
    points = 4096
    tone = coherent_tone(2e3, points)
    record = np.sin(2 * np.pi * tone * np.arange(points) / FS_HZ)
    with pytest.raises(ValueError, match="coherent"):
        tone_record(record, tone * 1.01)
    with pytest.raises(ValueError, match="band"):
        tone_record(record, coherent_tone(30e3, points))
    broken = record.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        tone_record(broken, tone)
    with pytest.raises(ValueError, match="at least"):
        tone_record(record[:10], tone)


def test_coherent_tone_is_an_odd_bin():
    tone = coherent_tone(2e3, 16384)
    assert tone * 16384 / FS_HZ == pytest.approx(25)            # 25.6 bins, 25 is nearer than 27
    assert coherent_tone(2e3, 65536) * 65536 / FS_HZ == pytest.approx(103)
    assert coherent_tone(2e3, 4096) * 4096 / FS_HZ == pytest.approx(7)


def test_dc_error_is_signed():
    codes = np.zeros(64 + 512)
    codes[64:64 + 128] = 1                         # mean 0.25 over the window
    codes[64 + 128:64 + 128 + 5] = -1              # less 5/512
    assert dc_error_pct(codes, 0.25) == pytest.approx(-100 * 5 / 512)
    assert dc_error_pct(-codes, -0.25) == pytest.approx(100 * 5 / 512)
    assert dc_error_pct(codes * 2, 0.5, full_scale_v=2.0) == pytest.approx(100 * (2 * 123 / 512 - 0.25))
    with pytest.raises(ValueError):
        dc_error_pct(codes[:500], 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_window_statistics(order):
    errors_pct = np.array([0.2, -0.4, 0.6, 0.0] * 8)[::order]
    codes = np.zeros(64 + 32 * 512)
    for k, error in enumerate(errors_pct):
        ones = int(round(512 * (0.25 + error / 100)))
        codes[64 + 512 * k:64 + 512 * k + ones] = 1
    result = window_statistics(codes, 0.25)
    exact = (np.round(512 * (0.25 + errors_pct / 100)) / 512 - 0.25) * 100
    assert result["mean_pct"] == pytest.approx(exact.mean())
    assert result["spread_pct"] == pytest.approx(exact.std(ddof=1))
    assert result["min_pct"] == pytest.approx(exact.min()) and result["max_pct"] == pytest.approx(exact.max())
    assert result["max_pct"] > 0.5 and result["min_pct"] < -0.3
    with pytest.raises(ValueError):
        window_statistics(codes[:-1], 0.25)


# QUANTIZER
def test_quantizer_trips_and_hysteresis():
    quantizer = Quantizer(0.04, -0.03, hysteresis=0.01)
    assert [quantizer.decide(level) for level in (0.044, 0.046, 0.036, 0.034)] == [0, 1, 1, 0]
    assert [quantizer.decide(level) for level in (-0.034, -0.036, -0.026, -0.024)] == [0, -1, -1, 0]
    assert quantizer.gain == pytest.approx(1 / 0.07)
    with pytest.raises(ValueError):
        Quantizer(-0.04, 0.04)
    with pytest.raises(ValueError):
        Quantizer(0.04, -0.04, hysteresis=0.08)


def test_quantizer_without_hysteresis():
    quantizer = Quantizer(0.03, -0.05)
    levels = (0.031, 0.029, -0.049, -0.051, 0.0)
    assert [quantizer.decide(level) for level in levels] == [1, 0, 0, -1, 0]


# NOISE
def test_flat_noise_variance():
    rng = np.random.default_rng(1)
    density = 100e-9
    record = shaped_noise(rng, 65536, FS_HZ, [1.0, 1e6], [density, density])
    assert record.std() == pytest.approx(density * np.sqrt(FS_HZ / 2), rel=0.02)


def test_flicker_slope():
    # 1/f power: amplitude density 10x lower a decade up
    rng = np.random.default_rng(2)
    table_hz, table = [100.0, 1e5], [1e-6, 1e-6 * np.sqrt(1e-3)]
    points = 1 << 16
    power = np.zeros(points // 2 + 1)
    for _ in range(8):
        power += np.abs(np.fft.rfft(shaped_noise(rng, points, FS_HZ, table_hz, table))) ** 2
    density = np.sqrt(2 * power / 8 / (points * FS_HZ))
    frequency = np.fft.rfftfreq(points, 1 / FS_HZ)
    low = density[(frequency > 900) & (frequency < 1100)].mean()
    high = density[(frequency > 9000) & (frequency < 11000)].mean()
    assert low == pytest.approx(density_at(1e3, table_hz, table), rel=0.1)
    assert high == pytest.approx(density_at(1e4, table_hz, table), rel=0.1)
    assert low / high == pytest.approx(np.sqrt(10), rel=0.1)


def test_density_table_ends_are_held():
    assert density_at(10.0, [100.0, 1e3], [3e-7, 1e-7]) == pytest.approx(3e-7)
    assert density_at(1e5, [100.0, 1e3], [3e-7, 1e-7]) == pytest.approx(1e-7)
    assert density_at(316.2278, [100.0, 1e3], [3e-7, 1e-7]) == pytest.approx(np.sqrt(3e-7 * 1e-7), rel=1e-5)
