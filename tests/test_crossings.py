import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "crossings" / "run.py"
spec = importlib.util.spec_from_file_location("crossings_run", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

Check = crossings.Check
check_value = crossings.check_value


# BOUNDS
def test_upper_bound():
    check = Check("stability", ("beta_max",), "row", high=0.92)
    assert check_value(check, {"beta_max": 0.87}) == (0.87, True)
    assert check_value(check, {"beta_max": 0.93}) == (0.93, False)


def test_window_on_both_sides():
    check = Check("comp_trip", ("trip_neg_cm140_mv",), "budget", low=-50, high=-30)
    assert check_value(check, {"trip_neg_cm140_mv": -39.75})[1]
    assert not check_value(check, {"trip_neg_cm140_mv": 39.75})[1]      # swapped sign
    assert not check_value(check, {"trip_neg_cm140_mv": -55.0})[1]
    assert not check_value(check, {"trip_neg_cm140_mv": -20.0})[1]


def test_sum_of_figures():
    check = Check("comp_delay", ("comp_delay_ns", "logic_delay_ns"), "budget", high=20)
    value, met = check_value(check, {"comp_delay_ns": 8.07, "logic_delay_ns": 1.36})
    assert value == pytest.approx(9.43)
    assert met
    assert not check_value(check, {"comp_delay_ns": 16.0, "logic_delay_ns": 5.0})[1]


# AGAINST TT
def test_deviation_from_tt_is_signed_percent():
    check = Check("int1", ("gain_a",), "budget", tt_pct=1.0)
    reference = {"gain_a": 7.327}
    value, met = check_value(check, {"gain_a": 7.40}, reference)
    assert value == pytest.approx(0.9963, abs=1e-4)
    assert met
    value, met = check_value(check, {"gain_a": 7.25}, reference)
    assert value == pytest.approx(-1.0509, abs=1e-4)
    assert not met
    assert check_value(check, {"gain_a": 7.20}, {"gain_a": 7.327})[0] < 0
    assert check_value(check, {"gain_a": 7.327}, {"gain_a": 7.20})[0] > 0


# MISSING OR GARBLED
def test_missing_figure_fails():
    check = Check("noise", ("input_uv",), "row", high=20)
    with pytest.raises(KeyError):
        check_value(check, {"input_to_31k_uv": 15.0})


def test_missing_reference_fails():
    check = Check("int2", ("gain_a",), "budget", tt_pct=1.0)
    with pytest.raises(KeyError):
        check_value(check, {"gain_a": 8.2})
    with pytest.raises(ValueError):
        check_value(check, {"gain_a": 8.2}, {"gain_a": 0.0})


def test_garbled_figure_fails():
    check = Check("noise", ("input_uv",), "row", high=20)
    with pytest.raises(TypeError):
        check_value(check, {"input_uv": "nan uV"})


# LOG HAZARDS
def test_log_errors_found():
    text = "\n".join([
        "Warning: singular matrix:  check node dz",
        "trip_error_pct = 3.125",
        "Error: no such vector v(x1p)",
        "ERROR: no trip found at cm 1.40",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
        "run simulation(s) aborted",
    ])
    assert crossings.log_errors(text) == [
        "Error: no such vector v(x1p)",
        "ERROR: no trip found at cm 1.40",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
        "run simulation(s) aborted",
    ]


def test_clean_log_has_no_errors():
    assert crossings.log_errors("beta1 = 8.69e-01\nNote: Dynamic gmin stepping completed\n") == []


# REPORT
def test_report_lists_misses_and_failures():
    bench = crossings.Bench("stability", "benches/stability/stability.sp", ("beta_max", "leak_mean_hz"))
    cross = crossings.CROSSINGS[:2]
    results = [
        crossings.Result("stability", cross[0].name, {"beta_max": 0.95, "leak_mean_hz": 2500.0}),
        crossings.Result("stability", cross[1].name, {}, ["ngspice failed (exit 1)"]),
    ]
    text = crossings.report(results, [bench], cross, "startup not run")
    assert "0.95 **missed**" in text
    assert f"stability: beta_max at {cross[0].name} is 0.95" in text
    assert f"stability: beta_max at {cross[1].name} was not measured" in text
    assert f"`stability` at {cross[1].name}: ngspice failed (exit 1)" in text
    assert "Every check above is met" not in text
