import copy
import math
from pathlib import Path

import numpy as np
import pytest
from pydsm.delsig import simulateDSM

from model.figures import tone_figure, tone_input
from model.integrator import Integrator
from model.loop import BAND_HZ, FS_HZ, INT1_UGF_HZ, T_S, bank_ratio, ntf, ugf_at_code
from model.modulator import ERRORS, Modulator
from model.parameters import IDEAL_GAIN_A, ideal_parameters, load_parameters
from model.spectrum import coherent_tone, in_band_noise_rms, tone_record

CASES = Path(__file__).parent / "cases"


def ideal():
    return ideal_parameters()


def typical():
    return load_parameters(CASES / "model_tt.json")


def band_powers(codes, tone_hz):
    """Tone and in-band noise power of a Hann-windowed record."""
    points = len(codes)
    spectrum = np.abs(np.fft.rfft(codes * np.hanning(points))) ** 2
    tone_bin = int(round(tone_hz * points / FS_HZ))
    band_bin = int(BAND_HZ * points / FS_HZ)
    signal = spectrum[tone_bin - 3:tone_bin + 4].sum()
    return signal, spectrum[3:band_bin + 1].sum() - signal


# LOOP AGAINST THE DESIGN NTF
def test_ideal_loop_has_the_design_ntf():
    zeros, poles = Modulator(ideal()).ntf()
    numerator, denominator = ntf()
    assert len(zeros) == 2 and len(poles) == 2
    assert np.allclose(np.sort_complex(zeros), np.sort_complex(np.roots(numerator)), atol=1e-6)
    assert np.allclose(np.sort_complex(poles), np.sort_complex(np.roots(denominator)), atol=1e-5)
    assert np.angle(zeros).max() * FS_HZ / (2 * np.pi) == pytest.approx(BAND_HZ / np.sqrt(3), rel=1e-6)


def test_leak_moves_the_ntf_zeros_inside_by_the_mean_leak_pole():
    params = typical()
    sharp = ("pole", "delay", "preamp", "dac_edges")
    modulator = Modulator(params, ideal=sharp)
    zeros, _ = modulator.ntf()
    mean_leak_hz = (modulator.int1.leak_pole_hz + modulator.int2.leak_pole_hz) / 2
    radius = np.exp(-2 * np.pi * mean_leak_hz / FS_HZ)
    assert mean_leak_hz == pytest.approx(2218, rel=0.01)
    assert np.abs(zeros) == pytest.approx(radius, rel=0.02 * (1 - radius))
    lossless, _ = Modulator(params, ideal=sharp + ("leak",)).ntf()
    assert np.abs(lossless) == pytest.approx(1.0, abs=1e-9)


def test_sqnr_agrees_with_pydsm():
    # four phases of a 65536-point record, since one record alone scatters by about 0.5 dB
    points = 65536
    tone = coherent_tone(2e3, points)
    amplitude = 10 ** (-3 / 20)
    numerator, denominator = ntf()
    zpk = (np.roots(numerator), np.roots(denominator), 1)
    modulator = Modulator(ideal(), substeps=1)
    model, reference = np.zeros(2), np.zeros(2)
    for phase in np.arange(4) * np.pi / 4:
        samples = np.arange(points + 256)
        levels = simulateDSM(2 * amplitude * np.sin(2 * np.pi * tone * (samples + 0.5) / FS_HZ + phase), zpk, nlev=3)[0]
        reference += band_powers(levels[256:] / 2, tone)
        codes, _ = modulator.run(lambda t: amplitude * np.sin(2 * np.pi * tone * t + phase), points + 256)
        model += band_powers(codes[256:], tone)
    model_db = 10 * np.log10(model[0] / model[1])
    reference_db = 10 * np.log10(reference[0] / reference[1])
    assert 66.5 < reference_db < 68.5
    assert model_db == pytest.approx(reference_db, abs=0.5)


# DC AND TONE
@pytest.mark.parametrize("level", [0.25, -0.25, 0.5, -0.5])
def test_dc_mean_and_sign(level):
    codes, _ = Modulator(ideal(), substeps=2).run(level, 64 + 512)
    assert set(np.unique(codes)) <= {-1, 0, 1}
    assert codes[64:].mean() == pytest.approx(level, abs=0.004)


def test_codes_follow_the_trips_at_the_first_edge():
    modulator = Modulator(ideal())
    assert modulator.run(0.0, 1, start=(0.0, 0.041))[0][0] == 1
    assert modulator.run(0.0, 1, start=(0.0, -0.041))[0][0] == -1
    assert modulator.run(0.0, 1, start=(0.0, 0.039))[0][0] == 0
    codes, states = modulator.run(0.0, 1, start=(0.1, -0.039))
    assert codes[0] == 0 and states[0] == pytest.approx([0.1, -0.039])


def test_tone_bin_and_amplitude():
    points = 8192
    tone = coherent_tone(5e3, points)
    modulator = Modulator(ideal(), substeps=4)
    codes, _ = modulator.run(tone_input(1.0, tone, -6.0), 256 + points)
    record = tone_record(codes[256:], tone)
    assert record.tone_bin == round(tone * points / FS_HZ) == 33
    assert record.peak_bin == record.tone_bin
    assert record.amplitude == pytest.approx(10 ** (-6 / 20), rel=0.01)


# ERRORS SWITCHED ON MOVE THE FIGURES
def test_unknown_error_name_fails():
    with pytest.raises(ValueError, match="isi"):
        Modulator(ideal(), ideal={"isi"})
    assert Modulator(ideal(), ideal=set(ERRORS)).ideal == set(ERRORS)


def test_leak_lowers_sqnr():
    params = ideal()
    for block in ("int1", "int2"):
        params[block]["node_ratio"], params[block]["beta"] = 0.4, 0.5
    leaky = tone_figure(Modulator(params, substeps=4), 8192).sndr_db
    lossless = tone_figure(Modulator(params, substeps=4, ideal={"leak"}), 8192).sndr_db
    # tau is solved with the leak in place, so the leak pole is f_u / sqrt(G^2 - 1)
    gain = IDEAL_GAIN_A["int1"] * 0.4 / 0.5
    assert Modulator(params).int1.leak_pole_hz == pytest.approx(INT1_UGF_HZ / math.sqrt(gain**2 - 1), rel=1e-6)
    assert lossless > 66.0
    assert leaky < lossless - 4.0


def test_excess_delay_lowers_sqnr():
    params = ideal()
    params["quantizer"]["delay_s"] = 0.3 * T_S
    late = tone_figure(Modulator(params, substeps=8), 8192).sndr_db
    prompt = tone_figure(Modulator(params, substeps=8, ideal={"delay"}), 8192).sndr_db
    assert late < prompt - 4.0


def test_pair_offset_shifts_the_dc_mean_by_offset_over_node_ratio():
    params = ideal()
    for block in ("int1", "int2"):
        params[block]["node_ratio"], params[block]["beta"] = 0.4, 0.85
    params["int1"]["offset_v"] = 0.005
    shifted, _ = Modulator(params, substeps=4).run(0.25, 64 + 8192)
    clean, _ = Modulator(params, substeps=4, ideal={"offset"}).run(0.25, 64 + 8192)
    shift_pct = 100 * (shifted[64:].mean() - clean[64:].mean())
    assert shift_pct == pytest.approx(-100 * 0.005 / 0.4, rel=0.15)


@pytest.mark.parametrize("slow_edge", ["rise_s", "fall_s"])
@pytest.mark.parametrize("level", [0.25, -0.25])
def test_dac_isi_shifts_the_dc_mean_by_the_charge_of_each_edge(slow_edge, level):
    # a first-order edge of time constant tau loses (turning on) or adds (turning off) tau of a clock's charge
    tau = 50e-9
    params = ideal()
    params["dac"][slow_edge] = tau * math.log(9)
    codes, _ = Modulator(params, substeps=8).run(level, 64 + 8192)
    present, previous = codes[64:], codes[63:-1]
    changed = present != previous
    if slow_edge == "rise_s":
        predicted = np.sum(present[changed & (present != 0)]) * tau / T_S / len(present)
    else:
        predicted = -np.sum(previous[changed & (previous != 0)]) * tau / T_S / len(present)
    shift = present.mean() - level
    assert np.sign(shift) == np.sign(predicted) == (np.sign(level) if slow_edge == "rise_s" else -np.sign(level))
    assert shift == pytest.approx(predicted, rel=0.15)
    even, _ = Modulator(params, substeps=8, ideal={"dac_isi"}).run(level, 64 + 8192)
    assert abs(even[64:].mean() - level) < abs(shift) / 4


def test_noise_sets_the_in_band_floor():
    # flat 50 uV/sqrt(Hz) swamps the quantization noise, about 0.3 mV rms in band
    density = 50e-6
    params = ideal()
    params["noise"] = {"freq_hz": [1.0, 1e6], "input_v_rthz": [density, density]}
    points = 16384
    tone = coherent_tone(2e3, points)
    modulator = Modulator(params, seed=3, substeps=2)
    codes, _ = modulator.run(tone_input(1.0, tone, -6.0), 256 + points)
    expected = density * math.sqrt(BAND_HZ - 3 * FS_HZ / points)
    assert in_band_noise_rms(codes[256:], tone) == pytest.approx(expected, rel=0.1)
    quiet, _ = Modulator(params, seed=3, substeps=2, ideal={"noise"}).run(tone_input(1.0, tone, -6.0), 256 + points)
    assert in_band_noise_rms(quiet[256:], tone) < expected / 10


def test_noise_is_seeded():
    params = typical()
    first, _ = Modulator(params, seed=5).run(0.25, 600)
    again, _ = Modulator(params, seed=5).run(0.25, 600)
    other, _ = Modulator(params, seed=6).run(0.25, 600)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_quantizer_offsets_and_hysteresis_reach_the_loop():
    params = typical()
    modulator = Modulator(params)
    assert (modulator.quantizer.upper, modulator.quantizer.lower) == (0.0405, -0.0398)
    assert modulator.quantizer.hysteresis == 0.001
    assert modulator.lag_tau == pytest.approx(4e-9 / math.log(2))
    trimmed = Modulator(params, ideal={"threshold", "hysteresis", "preamp", "vref"})
    assert (trimmed.quantizer.upper, trimmed.quantizer.lower) == (0.04, -0.04)
    assert trimmed.quantizer.hysteresis == 0.0 and trimmed.lag_tau == 0.0


# INTEGRATOR AND TRIM
@pytest.mark.parametrize("block", ["int1", "int2"])
def test_integrator_tau_gives_the_measured_unity_gain(block):
    params = typical()
    source = 150e3 / (150e3 + 500) if block == "int1" else 1.0
    integrator = Integrator.from_parameters(params[block], source_factor=source)
    omega = 2 * np.pi * params[block]["ugf_hz"]
    conductance = (1 - integrator.beta) / integrator.node_ratio
    response = source * integrator.gain / ((1j * omega * integrator.tau + conductance) * (1 + 1j * omega * integrator.pole_tau))
    assert abs(response) == pytest.approx(1.0, rel=1e-9)
    assert integrator.dc_gain == pytest.approx(integrator.gain * integrator.node_ratio / (1 - integrator.beta))


def test_tanh_limits_at_the_swing():
    block = typical()["int1"]
    integrator = Integrator.from_parameters(block)
    assert integrator.transfer(1.0) == pytest.approx(block["swing_v"], rel=1e-6)
    assert integrator.transfer(-1.0) == pytest.approx(-block["swing_v"], rel=1e-6)
    assert integrator.transfer(block["offset_v"]) == 0.0
    small = block["offset_v"] + 1e-5
    assert integrator.transfer(small) == pytest.approx(block["gain_a"] * 1e-5, rel=1e-6)
    assert integrator.node_for_output(0.3) == pytest.approx(
        block["offset_v"] + block["swing_v"] * math.atanh(0.3 / block["swing_v"]) / block["gain_a"])


def test_trim_relation_to_the_bank():
    assert ugf_at_code(60e3, 7, 7) == 60e3
    assert ugf_at_code(60e3, 7, 15) == pytest.approx(60e3 * (29 / 30) / (37 / 30))
    assert ugf_at_code(60e3, 15, 7) > 60e3
    assert ugf_at_code(60e3, 7, 2) * bank_ratio(2) == pytest.approx(60e3 * bank_ratio(7))
    params = ideal()
    params["int1"]["ugf_hz"] = ugf_at_code(INT1_UGF_HZ, 7, 2)
    fast = Modulator(params)
    trimmed = Modulator(params, ideal={"trim"})
    assert trimmed.int1.tau == pytest.approx(IDEAL_GAIN_A["int1"] / (2 * np.pi * INT1_UGF_HZ), rel=1e-6)
    assert fast.int1.tau / trimmed.int1.tau == pytest.approx(bank_ratio(2) / bank_ratio(7), rel=1e-6)


def test_rpos_on_the_wrong_node_runs_and_costs_sndr():
    # int2's Rpos2 on the opposite node: beta near -0.84 and a leak pole near 30 kHz
    params = typical()
    params["int2"]["beta"] = -0.84
    modulator = Modulator(params, ideal={"noise"})
    assert modulator.int2.leak_pole_hz == pytest.approx(30.8e3, rel=0.01)
    wrong = tone_figure(modulator, 8192).sndr_db
    right = tone_figure(Modulator(typical(), ideal={"noise"}), 8192).sndr_db
    assert wrong < right - 3.0
