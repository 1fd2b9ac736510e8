import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "trim" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

RECOVERED = "Warning: singular matrix:  check node dz\nNote: Dynamic gmin stepping completed\n"
STUCK = "Warning: singular matrix:  check node dz\nWarning: Dynamic gmin stepping failed\n"


# DECK AT EACH TEMPERATURE
def test_temperature_goes_into_the_control_block():
    fixture = trim_bench.FIXTURE.read_text()
    cold, _ = trim_bench.ac_deck(fixture, "h.inc", "n.inc", 7, "t.txt", -40)
    hot, _ = trim_bench.ac_deck(fixture, "h.inc", "n.inc", 7, "t.txt", 85)
    plain, _ = trim_bench.ac_deck(fixture, "h.inc", "n.inc", 7, "t.txt")
    assert "option temp=-40" in cold and "option temp=27" not in cold
    assert "option temp=85" in hot and "option temp=-40" not in hot
    assert "option temp=27" in plain


def test_temperature_labels():
    assert trim_bench.temp_label(-40) == "m40"
    assert trim_bench.temp_label(85) == "85"
    assert trim_bench.temp_label(27) == "27"


# RECOVERED OPERATING POINT
def fake_ngspice(monkeypatch, text):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=text)
    monkeypatch.setattr(trim_bench.subprocess, "run", run)


@pytest.mark.parametrize("name", ["cold", "warm"])
def test_deck_passes_a_recovered_operating_point(tmp_path, monkeypatch, name):
    fake_ngspice(monkeypatch, RECOVERED + "hmag = 1\n")
    assert "hmag" in trim_bench.run_deck(tmp_path, name, "* deck")


@pytest.mark.parametrize("name", ["cold", "warm"])
def test_deck_refuses_a_failed_recovery(tmp_path, monkeypatch, name):
    fake_ngspice(monkeypatch, STUCK)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.run_deck(tmp_path, name, "* deck")


def test_singular_matrix_without_recovery_is_refused(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node dz\nhmag = 1\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.run_deck(tmp_path, "warm", "* deck")


def test_recovered_deck_still_refuses_other_hazards(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, RECOVERED + "Error: no such vector hmag\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.run_deck(tmp_path, "cold", "* deck")
