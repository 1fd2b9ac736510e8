import math
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


# COUNT FROM A DECK LOG
def test_count_of_a_tt_run():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    assert trim_bench.logic_count(log) == 675             # 0b1010100011


def test_unknown_bit_is_refused():
    with pytest.raises(ValueError, match="COUNT\\[4\\]"):
        trim_bench.logic_count((CASES / "trim_count_unknown_bit.log").read_text())


def test_run_without_done_is_refused():
    with pytest.raises(ValueError, match="missing"):
        trim_bench.logic_count((CASES / "trim_count_no_done.log").read_text())


def test_count_read_with_done_low_is_refused():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    low = log.replace("done_v              =  1.200000e+00", "done_v              =  0.000000e+00")
    assert low != log
    with pytest.raises(ValueError, match="DONE"):
        trim_bench.logic_count(low)


def test_repeated_bit_is_refused():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    with pytest.raises(ValueError, match="more than once"):
        trim_bench.logic_count(log + "count_bit2_v = 0\n")


# CO-SIMULATION FAILURES
def fake_ngspice(monkeypatch, text):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=text)
    monkeypatch.setattr(trim_bench.subprocess, "run", run)


@pytest.mark.parametrize("message", [
    "sp_trim_timer.vvp: Unable to open input file.\n",
    "Instance: atimer   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n",
])
def test_cosim_failure_fails_the_deck(tmp_path, monkeypatch, message):
    fake_ngspice(monkeypatch, message + "done_v = 1.2\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.run_deck(tmp_path, "count_swap0", "* deck")


def test_timer_compile_failure_is_reported(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 2, stdout="syntax error\n")
    monkeypatch.setattr(trim_bench.subprocess, "run", run)
    with pytest.raises(trim_bench.BenchError, match="iverilog failed"):
        trim_bench.compile_timer(tmp_path)


# DECK
def test_count_deck_holds_no_loop():
    deck = (ROOT / "benches" / "trim" / "count.sp").read_text().lower()
    assert "sp_modulator" not in deck and "sp_macro" not in deck
    assert deck.count("sp_lshift_down") == 2
    assert "simulation=\"ivlng\"" in deck
    for placeholder in ("@header@", "@netlist@", "@swap@"):
        assert placeholder in deck


def test_timer_compiles_for_cosim(tmp_path):
    trim_bench.compile_timer(tmp_path)
    vvp = (tmp_path / trim_bench.TIMER_VVP).read_text()
    assert ".timescale -9 -12" in vvp                     # ns units, ps precision


# D_COSIM TIME REVERSALS
def test_short_reversals_pass():
    log = (CASES / "trim_count_tt_reversal.log").read_text()
    assert trim_bench.time_reversal_s(log) == pytest.approx(7.63e-12, rel=1e-3)
    clean = "".join(line for line in log.splitlines(keepends=True) if "reversal" not in line)
    assert trim_bench.time_reversal_s(clean) == 0.0


@pytest.mark.parametrize("line", [
    "Error: time reversal (2e-06->1.9998e-06) in Icarus Shim VPI!",      # 200 ps
    "Error: time reversal (1.123759e-05->1.1236e-05) in Icarus Shim VPI!",
])
@pytest.mark.parametrize("first", [True, False])
def test_long_reversal_fails(line, first):
    log = (CASES / "trim_count_tt_reversal.log").read_text()
    log = line + "\n" + log if first else log + line + "\n"
    with pytest.raises(ValueError, match="time reversal"):
        trim_bench.time_reversal_s(log)


def test_garbled_reversal_fails():
    with pytest.raises(ValueError, match="not understood"):
        trim_bench.time_reversal_s("Error: time reversal (x->y) in Icarus Shim VPI!\n")


# PAUSE AT DONE
def test_pause_at_done_passes():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    assert "without convergence" in log
    trim_bench.check_convergence(log)


def test_convergence_failure_elsewhere_fails():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    with pytest.raises(ValueError, match="converge"):
        trim_bench.check_convergence("doAnalyses: Too many iterations without convergence\n" + log)


def test_convergence_failure_without_the_pause_fails():
    log = (CASES / "trim_count_tt_swap0.log").read_text()
    with pytest.raises(ValueError, match="converge"):
        trim_bench.check_convergence(log.replace("condition met: stop  when v(done) > 0.5", "condition met"))


# COUNT AGAINST THE TRIP TIME
def test_count_against_trip_at_tt():
    # Run A at tt: swap low tripped after 8.2369 us and the timer held 675
    assert trim_bench.count_against_trip(675, 8.2369e-6) == pytest.approx(0.23, abs=0.01)


def test_count_delayed_at_one_end_is_refused():
    # A shifter that delays TRIP alone by 50 ns adds four counts
    with pytest.raises(ValueError, match="periods from the trip time"):
        trim_bench.count_against_trip(679, 8.2369e-6)


def test_count_without_a_trip():
    assert trim_bench.count_against_trip(1023, math.inf) == 0.0
    with pytest.raises(ValueError, match="never tripped"):
        trim_bench.count_against_trip(700, math.inf)
