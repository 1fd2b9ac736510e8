import math

import numpy as np

from model.figures import tone_figure, tone_input
from model.loop import BAND_HZ, FS_HZ
from model.modulator import ERRORS, Modulator
from model.spectrum import coherent_tone, tone_record

HARMONIC_HALF_WIDTH = 1     # a coherent tone under a Hann window fills three bins


# SPECTRUM
def harmonics_dbc(codes, tone_hz, orders=(2, 3)):
    """Power of each in-band harmonic against the tone, dBc, Hann window, +-1 bin."""
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    spectrum = np.abs(np.fft.rfft(codes * np.hanning(points))) ** 2
    tone_bin = int(round(tone_hz * points / FS_HZ))
    band_bin = int(BAND_HZ * points / FS_HZ)
    tone = spectrum[tone_bin - 3:tone_bin + 4].sum()
    result = {}
    for order in orders:
        centre = order * tone_bin
        if centre + HARMONIC_HALF_WIDTH > band_bin:
            raise ValueError(f"harmonic {order} at bin {centre} is out of band")
        power = spectrum[centre - HARMONIC_HALF_WIDTH:centre + HARMONIC_HALF_WIDTH + 1].sum()
        result[order] = 10 * math.log10(power / tone)
    return result


def tone_figures(codes, tone_hz):
    record = tone_record(codes, tone_hz)
    harmonics = harmonics_dbc(codes, tone_hz)
    return {"sndr_db": float(record.sndr_db), "amplitude_fs": float(record.amplitude),
            "hd2_dbc": harmonics[2], "hd3_dbc": harmonics[3], "points": record.points}


# MODEL SWEEPS
def sndr_against_amplitude(params, levels_dbfs, points, tone_hz, settle, seed=1):
    """SNDR at each level, None where the record holds no code but zero, and the count of non-zero codes."""
    tone = coherent_tone(tone_hz, points)
    rows = []
    for dbfs in levels_dbfs:
        modulator = Modulator(params, seed=seed)
        codes, _ = modulator.run(tone_input(modulator.full_scale, tone, dbfs), settle + points)
        record = codes[settle:]
        active = int(np.count_nonzero(record))
        sndr = float(tone_record(record, tone).sndr_db) if active else None
        rows.append((float(dbfs), sndr, active))
    return rows


def dc_transfer(params, inputs_fs, settle, window, seed=1):
    """Mean code of one window after the settle, from rest, for each DC input."""
    rows = []
    for level in inputs_fs:
        modulator = Modulator(params, seed=seed)
        codes, _ = modulator.run(level * modulator.full_scale, settle + window)
        rows.append((float(level), float(codes[settle:].mean())))
    return rows


def sndr_without_each(params, points, seed=1):
    """SNDR with every error, and with each error alone at its ideal value."""
    result = {"none": tone_figure(Modulator(params, seed=seed), points).sndr_db}
    for name in ERRORS:
        result[name] = tone_figure(Modulator(params, seed=seed, ideal={name}), points).sndr_db
    return {name: float(value) for name, value in result.items()}


# MODEL BESIDE A TRANSISTOR RUN
def model_dc(params, level_fs, start, settle, window, seed=1):
    modulator = Modulator(params, seed=seed)
    codes, _ = modulator.run(level_fs * modulator.full_scale, settle + window, start=start)
    return codes[settle:]


def model_tone(params, dbfs, tone_hz, start, settle, points, seed=1, ideal=()):
    modulator = Modulator(params, seed=seed, ideal=ideal)
    codes, _ = modulator.run(tone_input(modulator.full_scale, tone_hz, dbfs), settle + points, start=start)
    return codes[settle:]
