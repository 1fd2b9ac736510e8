from pathlib import Path

import pytest

from measure.cpu import cost, read_statistics

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 781.25e-9


def test_statistics_of_a_recorded_run():
    stats = read_statistics((CASES / "ngspice_rusage.txt").read_text())
    assert stats == {"iterations": 33655, "accepted": 6507, "rejected": 1586,
                     "load_s": pytest.approx(65.0534), "factor_s": pytest.approx(7.87694)}


def test_transient_iterations_are_not_the_total():
    # 'Total iterations' includes the operating point and must not be taken
    stats = read_statistics((CASES / "ngspice_rusage.txt").read_text())
    assert stats["iterations"] != 34279


def test_cost_known_answer():
    # 40 us is 51.2 clocks; 80 CPU s is 2 s per simulated us
    figures = cost(80.0, 40e-6, 5120, 20480, PERIOD)
    assert figures["cpu_s_per_us"] == pytest.approx(2.0)
    assert figures["points_per_clock"] == pytest.approx(100.0)
    assert figures["iterations_per_clock"] == pytest.approx(400.0)
    assert figures["iterations_per_point"] == pytest.approx(4.0)


def test_cost_scales_with_cpu_not_inversely():
    cheap = cost(40.0, 40e-6, 5120, 20480, PERIOD)["cpu_s_per_us"]
    dear = cost(80.0, 40e-6, 5120, 20480, PERIOD)["cpu_s_per_us"]
    assert dear == pytest.approx(2 * cheap)


def test_missing_line_fails():
    text = (CASES / "ngspice_rusage.txt").read_text().replace("Accepted timepoints", "Accepted points")
    with pytest.raises(ValueError, match="Accepted timepoints"):
        read_statistics(text)


def test_repeated_line_fails():
    text = (CASES / "ngspice_rusage.txt").read_text()
    with pytest.raises(ValueError, match="more than once"):
        read_statistics(text + "Transient iterations = 5\n")


def test_garbled_value_is_not_read():
    text = (CASES / "ngspice_rusage.txt").read_text().replace("Transient iterations = 33655", "Transient iterations = 3x3")
    with pytest.raises(ValueError, match="Transient iterations"):
        read_statistics(text)


@pytest.mark.parametrize("args", [
    (0.0, 40e-6, 5120, 20480, PERIOD),
    (80.0, 0.0, 5120, 20480, PERIOD),
    (80.0, 40e-6, 0, 20480, PERIOD),
    (80.0, 40e-6, 5120, 100, PERIOD),
    (float("nan"), 40e-6, 5120, 20480, PERIOD),
    ("80", 40e-6, 5120, 20480, PERIOD),
])
def test_impossible_runs_fail(args):
    with pytest.raises(ValueError):
        cost(*args)
