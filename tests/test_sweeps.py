import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sweeps"))

import analysis  # noqa: E402
import transistor  # noqa: E402

from model.loop import FS_HZ  # noqa: E402
from model.modulator import ERRORS  # noqa: E402

DECK = transistor.DC_DECK.read_text()


# HARMONICS
def test_harmonics_of_a_known_record():
    points = 4096
    tone = transistor.TONE_HZ
    phase = 2 * np.pi * tone * np.arange(points) / FS_HZ
    record = 0.7 * np.sin(phase) + 0.7e-3 * np.sin(2 * phase + 0.4) + 0.07e-3 * np.cos(3 * phase)
    harmonics = analysis.harmonics_dbc(record, tone)
    assert harmonics[2] == pytest.approx(-60.0, abs=0.01)
    assert harmonics[3] == pytest.approx(-80.0, abs=0.05)


def test_tone_figures_of_the_transistor_record():
    points = transistor.TONE_CLOCKS
    tone = transistor.TONE_HZ
    assert tone * points / FS_HZ == pytest.approx(transistor.TONE_CYCLES)
    assert tone == pytest.approx(2187.5)
    record = 10 ** (-3 / 20) * np.sin(2 * np.pi * tone * np.arange(points) / FS_HZ)
    record += 1e-4 * np.random.default_rng(4).standard_normal(points)
    figures = analysis.tone_figures(record, tone)
    assert figures["amplitude_fs"] == pytest.approx(10 ** (-3 / 20), rel=1e-3)
    assert figures["points"] == points
    assert figures["hd2_dbc"] < -70 and figures["hd3_dbc"] < -70


def test_harmonic_out_of_band_fails():
    tone = 9 * FS_HZ / 1024
    record = np.sin(2 * np.pi * tone * np.arange(1024) / FS_HZ)
    with pytest.raises(ValueError, match="out of band"):
        analysis.harmonics_dbc(record, tone)


# DECKS
def test_tone_deck():
    deck = transistor.variant(DECK, transistor.tone_inputs(), 64 + 4096, code=5)
    assert "VINP inp_s 0 sin(1.5 0.353973 2187.5 11n)" in deck
    assert "VINN inn_s 0 sin(1.5 -0.353973 2187.5 11n)" in deck
    assert "tran 20n 3250.011u" in deck
    assert "VT1 t1 0 0" in deck and "VT0 t0 0 {vdd}" in deck
    assert "1.625" not in deck
    assert deck.splitlines()[0] == DECK.splitlines()[0]


def test_dc_deck_and_options():
    deck = transistor.variant(DECK, transistor.dc_inputs(-0.5), 64 + 512, options="reltol=1e-4")
    assert "VINP inp_s 0 1.25" in deck and "VINN inn_s 0 1.75" in deck
    assert "tran 20n 450.011u" in deck
    assert "gmin=1e-11 reltol=1e-4" in deck


def test_deck_without_its_input_fails():
    with pytest.raises(transistor.DeckError, match="VINP"):
        transistor.variant(DECK.replace("VINP", "VXXP"), transistor.dc_inputs(0.1), 576)


def test_stopped_run_time(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text(
        "Warning: ...\ndoAnalyses: TRAN:  Timestep too small; time = 0.00183971, timestep = 1.25e-20: "
        "trouble with node \"xmod.xint1.xqt8.c\"\ntran simulation(s) aborted\n")
    assert transistor.last_time_s(tmp_path) == pytest.approx(1.83971e-3)


# REPORT
def results_of(tmp_path):
    tone = transistor.TONE_HZ
    phase = 2 * np.pi * tone * np.arange(transistor.TONE_CLOCKS) / FS_HZ
    codes = [int(code) for code in np.round(np.sin(phase))]
    figures = analysis.tone_figures(codes, tone)
    return {
        "a": {"corners": {"tt": {"sndr_db": 66.8, "code": 7}, "slow_cold": {"sndr_db": 66.2, "code": 2}},
              "worst": "slow_cold", "tone_hz": 2109.375, "points": 16384, "settle": 256,
              "transfer_settle": 256, "transfer_window": 4096,
              "amplitude": [(-60.0, None, 0), (-3.0, 66.2, 7000)],
              "amplitude_ideal": [(-60.0, 10.0, 50), (-3.0, 67.0, 7100)],
              "transfer": [(-0.5, -0.498), (0.0, 0.0), (0.5, 0.497)]},
        "b": {"slow_bcs_rc": {"sndr_db": 63.0, "code": 14, "beta1": 0.79, "beta2": 0.75, "leak1_hz": 3700,
                              "leak2_hz": 3600, "without": {"none": 63.0, **{name: 63.5 for name in ERRORS},
                                                            "leak": 66.0}},
              "slow_cold_3v6": {"error": "no parameters, the block decks failed"}},
        "param_failures": [{"corner": "slow_cold_3v6", "options": "", "result": "failed", "deck": "int2.sp",
                            "reason": "Timestep too small"}],
        "c": [{"input_fs": 0.25, "code": 7, "folder": "build/sweeps/dc-tt-+0.25", "error": "not run"}],
        "d": [{"corner": "tt", "code": 7, "folder": "build/sweeps/tone-tt", "retry": False, "options": "",
               "cpu_s": 6000.0, "transistor": figures, "model": {**figures, "sndr_db": figures["sndr_db"] + 3},
               "codes": {"transistor": codes, "model": codes},
               "model_without": {"tanh": {**figures, "hd3_dbc": -99.0}}},
              {"corner": "slow_cold", "code": 2, "folder": "build/sweeps/tone-slow_cold", "retry": False,
               "options": "", "cpu_s": 4000.0, "error": "ngspice exit 1", "stopped_s": 1.84e-3,
               "log": ["Timestep too small"]}],
    }


def test_report_of_known_results(tmp_path):
    import report

    out = tmp_path / "sweeps.md"
    report.write(results_of(tmp_path), {"tt": {}}, out, tmp_path / "plots")
    text = out.read_text()
    assert "generated by `make sweeps`" in text
    assert "| -60 | none | 0 | 10.0 | 50 |" in text
    assert "slow_bcs_rc misses 64 dB at 63.00 dB" in text and "largest single cost is leak" in text
    assert "| slow_cold_3v6 | | | | | | no parameters, the block decks failed |" in text
    assert "`int2.sp` stopped" in text
    assert "1.840 ms" in text
    assert "tt: SNDR differs by +3.00 dB" in text
    assert "| tanh | " in text and "| -99.0 |" in text
    assert (tmp_path / "plots" / "sweeps_model.png").is_file()
    assert (tmp_path / "plots" / "sweeps_tone.png").is_file()


def test_report_without_the_ideal_sweep(tmp_path):
    import report

    results = results_of(tmp_path)
    del results["a"]["amplitude_ideal"]
    out = tmp_path / "sweeps.md"
    report.write(results, {"tt": {}}, out, tmp_path / "plots")
    assert "| -60 | none | 0 | not run |  |" in out.read_text()


# DECK OF TODAY
def test_variant_keeps_the_loop_and_its_start():
    deck = transistor.variant(DECK, transistor.tone_inputs(), 64 + 4096, code=13)
    assert ".ic v(xmod.hi)=0 v(xmod.lo)=0" in deck
    assert any(line.startswith("XMOD ") and line.split()[-1] == "sp_modulator" for line in deck.splitlines())
    assert "xtop." not in deck.lower()
    assert "VT0 t0 0 {vdd}" in deck and "VT1 t1 0 0" in deck and "VT3 t3 0 {vdd}" in deck


def test_deck_settings_of_a_run(tmp_path):
    import report

    (tmp_path / "run").mkdir()
    (tmp_path / "deck.sp").write_text(transistor.variant(DECK, transistor.tone_inputs(), 64 + 4096, code=13,
                                                         options="reltol=1e-4"))
    (tmp_path / "run" / "run.sp").write_text("title\n.option seed=3\n")
    deck = report.deck_settings(tmp_path)
    assert deck == {"cell": "sp_modulator", "ic": ".ic v(xmod.hi)=0 v(xmod.lo)=0",
                    "options": ".options method=gear klu rshunt=1e12 gmin=1e-11 reltol=1e-4",
                    "tran": "tran 20n 3250.011u", "seed": "3"}
    assert report.deck_settings(tmp_path / "absent") is None


# EARLIER RECORDS
def sweeps_module():
    import sweeps
    return sweeps


def test_earlier_records_name_their_commits():
    earlier = sweeps_module().earlier_results()
    assert earlier["records"]["a"] == "9572ce2" and earlier["records"]["model_plot"] == "e62a8d4"
    assert [row["corner"] for row in earlier["d"]] == ["tt", "slow_cold"]
    assert {row["commit"] for row in earlier["c"]} == {"e62a8d4"}
    assert earlier["d"][0]["transistor"]["sndr_db"] == 68.49
    assert earlier["replaced"][0]["transistor"]["sndr_db"] == 69.25
    assert all(row["commit"] == "9572ce2" for row in earlier["param_failures"])


def test_earlier_records_without_a_part_or_a_commit_fail(tmp_path):
    sweeps = sweeps_module()
    text = json.loads(sweeps.EARLIER.read_text())
    del text["deck"]
    (tmp_path / "no_deck.json").write_text(json.dumps(text))
    with pytest.raises(ValueError, match="'deck'"):
        sweeps.earlier_results(tmp_path / "no_deck.json")
    text = json.loads(sweeps.EARLIER.read_text())
    del text["d"][1]["commit"]
    (tmp_path / "no_commit.json").write_text(json.dumps(text))
    with pytest.raises(ValueError, match="slow_cold names no commit"):
        sweeps.earlier_results(tmp_path / "no_commit.json")
    (tmp_path / "garbled.json").write_text(sweeps.EARLIER.read_text()[:500])
    with pytest.raises(json.JSONDecodeError):
        sweeps.earlier_results(tmp_path / "garbled.json")


def fresh_fast_hot(tmp_path, model_hd2_dbc):
    folder = tmp_path / "tone-fast_hot"
    (folder / "run").mkdir(parents=True)
    (folder / "deck.sp").write_text(transistor.variant(DECK, transistor.tone_inputs(), 64 + 4096, code=13))
    (folder / "run" / "run.sp").write_text("title\n.option seed=1\n")
    tone = transistor.TONE_HZ
    phase = 2 * np.pi * tone * np.arange(transistor.TONE_CLOCKS) / FS_HZ
    codes = [int(code) for code in np.round(np.sin(phase))]
    ours = {"sndr_db": 67.79, "hd2_dbc": -86.6, "hd3_dbc": -73.4}
    model = {"sndr_db": 66.69, "hd2_dbc": model_hd2_dbc, "hd3_dbc": -72.4}
    return {"corner": "fast_hot", "code": 13, "folder": str(folder), "retry": False, "options": "",
            "cpu_s": 7949.0, "transistor": ours, "model": model, "codes": {"transistor": codes, "model": codes}}


def tone_only_results(tmp_path, monkeypatch, model_hd2_dbc):
    sweeps = sweeps_module()
    row = fresh_fast_hot(tmp_path, model_hd2_dbc)
    monkeypatch.setattr(sweeps, "model_part_d", lambda params, corners: [row] if corners == ("fast_hot",) else [])
    monkeypatch.setattr(sweeps, "parameter_failures", lambda names: [])
    return sweeps.tone_only("fast_hot", {"fast_hot": {}}, sweeps.earlier_results())


def test_tone_only_puts_the_fresh_run_among_the_earlier_rows(tmp_path, monkeypatch):
    results = tone_only_results(tmp_path, monkeypatch, -80.9)
    assert [row["corner"] for row in results["d"]] == ["tt", "fast_hot", "slow_cold"]
    assert "commit" not in results["d"][1] and results["d"][1]["cpu_s"] == 7949.0
    assert [row["commit"] for row in results["replaced"]] == ["9572ce2"]


def test_report_of_one_fresh_run_and_earlier_records(tmp_path, monkeypatch):
    import report

    results = tone_only_results(tmp_path, monkeypatch, -80.9)
    out, plots = tmp_path / "sweeps.md", tmp_path / "plots"
    report.write(results, {"fast_hot": {}}, out, plots, command="benches/sweeps/sweeps.py --tone-only fast_hot")
    text = out.read_text()
    assert "generated by `benches/sweeps/sweeps.py --tone-only fast_hot`" in text
    assert "This section is the record of commit 9572ce2" in text
    assert "| -1.00 | -0.9824 | +1.758 |" in text and "| +0.50 | +0.4973 | -0.269 |" in text
    assert "The peak is 66.63 dB at -5 dBFS." in text
    assert "`build/sweeps/dc-tt-+0.50`, record of commit e62a8d4 | 32/32; 0/120 | 2222 |" in text
    assert ("| tt | 7 | `build/sweeps/tone-tt`, record of commit 9572ce2 | 68.49 | 67.19 | -85.4 | -80.5 "
            "| -75.5 | -72.0 | 32/32; 0/120 | 117 |") in text
    assert (f"| fast_hot | 13 | `{tmp_path / 'tone-fast_hot'}` | 67.79 | 66.69 | -86.6 | -80.9 | -73.4 | -72.4 "
            "| not recorded | 132 |") in text
    assert "| fast_hot | 13 | `build/sweeps/tone-fast_hot`, record of commit 9572ce2 | 69.25 |" in text
    assert ("instantiates `sp_modulator` and has `.ic v(xmod.hi)=0 v(xmod.lo)=0`, "
            "`.options method=gear klu rshunt=1e12 gmin=1e-11` and `tran 20n 3250.011u`") in text
    assert "Every tone run in the table agrees with the model" in text
    assert "Differences over" not in text
    assert not (plots / "sweeps_model.png").exists()
    assert (plots / "sweeps_tone.png").is_file()


@pytest.mark.parametrize("model_hd2_dbc, expected", [(-79.5, "HD2 differs by +7.1 dB"),
                                                     (-93.7, "HD2 differs by -7.1 dB")])
def test_report_flags_a_harmonic_gap_either_way(tmp_path, monkeypatch, model_hd2_dbc, expected):
    import report

    results = tone_only_results(tmp_path, monkeypatch, model_hd2_dbc)
    out = tmp_path / "sweeps.md"
    report.write(results, {"fast_hot": {}}, out, tmp_path / "plots", command="sweeps.py --tone-only fast_hot")
    text = out.read_text()
    assert f"- fast_hot: {expected} (model less transistors)." in text
    assert "SNDR differs" not in text and "tt: HD2" not in text
