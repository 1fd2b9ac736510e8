import math

import numpy as np

from model.modulator import ERRORS, Modulator
from model.spectrum import (SETTLE_CLOCKS, WINDOW_CLOCKS, WINDOW_COUNT, coherent_tone, dc_error_pct, tone_record,
                            window_statistics)

DC_INPUT_FS = 0.25
TONE_HZ = 2e3
TONE_DBFS = -3.0
TONE_POINTS = 16384
TONE_SETTLE = 256


def tone_input(full_scale_v, tone_hz, dbfs=TONE_DBFS):
    amplitude = full_scale_v * 10 ** (dbfs / 20)
    return lambda t: amplitude * np.sin(2 * math.pi * tone_hz * t)


def tone_figure(modulator, points=TONE_POINTS, settle=TONE_SETTLE, tone_hz=TONE_HZ, dbfs=TONE_DBFS):
    """SNDR record: a coherent tone after a settle, from rest."""
    tone = coherent_tone(tone_hz, points)
    codes, _ = modulator.run(tone_input(modulator.full_scale, tone, dbfs), settle + points)
    return tone_record(codes[settle:], tone)


def corner_figures(params, seed=1, ideal=(), start=(0.0, 0.0), dc_fs=DC_INPUT_FS):
    """The model's figures of one corner: DC window, 32 DC windows and the SNDR record."""
    modulator = Modulator(params, seed=seed, ideal=ideal)
    u = dc_fs * modulator.full_scale
    codes, _ = modulator.run(u, SETTLE_CLOCKS + WINDOW_CLOCKS, start=start)
    figures = {"dc_error_pct": dc_error_pct(codes, u, modulator.full_scale)}
    codes, _ = modulator.run(u, SETTLE_CLOCKS + WINDOW_COUNT * WINDOW_CLOCKS, start=start)
    figures["windows"] = window_statistics(codes, u, modulator.full_scale)
    figures["tone"] = tone_figure(modulator)
    return figures


def sndr_by_error(params, seed=1, points=TONE_POINTS):
    """SNDR with every error, and with each error alone switched to its ideal value."""
    result = {"none": tone_figure(Modulator(params, seed=seed), points).sndr_db}
    for name in ERRORS:
        result[name] = tone_figure(Modulator(params, seed=seed, ideal={name}), points).sndr_db
    result["all"] = tone_figure(Modulator(params, seed=seed, ideal=set(ERRORS)), points).sndr_db
    return result
