import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "logic" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASES = Path(__file__).resolve().parent / "cases"
MISSES = (CASES / "logic_bench_misses.log").read_text()
RESET_CLEAN = (CASES / "logic_reset_clean.log").read_text()
RESET_UNKNOWN = (CASES / "logic_reset_unknown.log").read_text()


# TESTBENCH LOG
def test_bench_with_listed_misses():
    assert logic.parse_bench(MISSES) == {"cases": 337, "failures": 3}


def test_bench_without_misses():
    text = "\n".join(line for line in MISSES.splitlines() if not line.startswith("FAIL "))
    text = text.replace("failures = 3", "failures = 0")
    assert logic.parse_bench(text) == {"cases": 337, "failures": 0}


@pytest.mark.parametrize("old, new, message", [
    ("failures = 3", "failures = three", "not a count"),
    ("failures = 3", "failures = -3", "not a count"),
    ("failures = 3", "failures = 3.0", "not a count"),
    ("failures = 3", "failures =", "no 'failures = ' line"),
    ("failures = 3", "", "no 'failures = ' line"),
    ("cases = 337", "", "no 'cases = ' line"),
    ("cases = 337", "cases = 0", "no case was run"),
    ("cases = 337", "cases = 2", "3 failures in 2 cases"),
    ("failures = 3", "failures = 2", "but 3 FAIL lines"),
    ("failures = 3", "failures = 3\nfailures = 0", "2 'failures = ' lines"),
])
def test_bench_refuses(old, new, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_bench(MISSES.replace(old, new))


def test_bench_refuses_empty_log():
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")


def test_bench_refuses_simulator_error():
    text = "ERROR: benches/logic/timer_tb.sv:90: index out of range\n" + MISSES
    with pytest.raises(logic.BenchError, match="simulator error"):
        logic.parse_bench(text)


def test_case_name_is_no_figure():
    # A FAIL line that happens to hold ' = ' must not stand in for the summary
    text = MISSES.replace("failures = 3", "") + "FAIL failures = 0\n"
    with pytest.raises(logic.BenchError, match="no 'failures = ' line"):
        logic.parse_bench(text)


# RESET LOG
def test_reset_clean():
    assert logic.parse_reset(RESET_CLEAN) == {"unknown_outputs": 0}


def test_reset_with_unknown_count():
    assert logic.parse_reset(RESET_UNKNOWN) == {"unknown_outputs": 10}


@pytest.mark.parametrize("old, new, message", [
    ("unknown_outputs = 10", "", "no 'unknown_outputs = ' line"),
    ("unknown_outputs = 10", "unknown_outputs = x", "not a count"),
    ("unknown_outputs = 10", "unknown_outputs = 12", "12 unknown outputs of 11"),
    ("unknown_outputs = 10", "unknown_outputs = 0", "but 10 bits listed"),
])
def test_reset_refuses(old, new, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_reset(RESET_UNKNOWN.replace(old, new))


def test_reset_refuses_fatal():
    text = RESET_CLEAN + "FATAL: benches/logic/timer_reset_tb.sv:20: stopped\n"
    with pytest.raises(logic.BenchError, match="simulator error"):
        logic.parse_reset(text)


# RUN FOLDER
def test_run_folder_never_in_the_sources(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError, match="source tree"):
        logic.run_folder(str(logic.ROOT / "benches" / "logic"))


def test_run_folder_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "logic"))
    assert logic.run_folder(None) == (tmp_path / "logic").resolve()
    assert (tmp_path / "logic").is_dir()


# TOOLS
def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["logic.py"])
    assert logic.main() == 1
    assert "iverilog not found" in capsys.readouterr().err
