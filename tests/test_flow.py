import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "benches" / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ROUTE METRICS
def test_clean_route():
    assert flow.route_violations(case("flow_route_clean.json")) == (0, 0)


def test_router_drc_and_final_antenna_check():
    assert flow.route_violations(case("flow_route_antenna_left.json")) == (3, 2)


def test_antenna_count_is_from_the_last_check():
    assert flow.route_violations(case("flow_route_antenna_repaired.json")) == (0, 0)


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_truncated.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


# KLAYOUT REPORT
def test_shape_rules_apart_from_density():
    assert flow.layout_violations(case("flow_drc.lyrdb")) == (3, 2)


@pytest.mark.parametrize("description, density", [
    ("Global Metal1 density [%] = 35.0 .. 60.0", True),
    ("Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00", True),
    ("Min. Metal1 space = 0.18", False),
    ("Min. Activ width = 0.15", False),
])
def test_density_rules(description, density):
    assert flow.is_density_rule(description) == density


@pytest.mark.parametrize("name", ["flow_drc_unknown_rule.lyrdb", "flow_drc_truncated.lyrdb"])
def test_bad_layout_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.layout_violations(case(name))


def test_empty_text_fails():
    with pytest.raises(flow.FlowError):
        flow.layout_violations("")


# WORST SLACK
def test_setup_slack():
    assert flow.worst_slack(case("flow_timing_slow.log"), "max") == pytest.approx(4.4218)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_timing_negative.log"), "max") == pytest.approx(-0.0312)


def test_hold_is_not_read_as_setup():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_slow.log"), "min")


def test_two_slack_lines_fail():
    text = case("flow_timing_slow.log") + "worst slack max 1.0000\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


@pytest.mark.parametrize("name, check", [("flow_timing_unconstrained.log", "min"),
                                         ("flow_timing_no_slack.log", "max")])
def test_missing_slack_fails(name, check):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name), check)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_drc.lyrdb")
