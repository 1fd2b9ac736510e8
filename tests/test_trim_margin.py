import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("margin", ROOT / "benches" / "trim_margin" / "margin.py")
margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margin)

PERIOD_S = 1 / 81.92e6


# COUNT
def test_count_is_the_nearest_whole_period():
    assert margin.phase_averaged_count(672.4 * PERIOD_S) == 672
    assert margin.phase_averaged_count(672.6 * PERIOD_S) == 673
    assert margin.phase_averaged_count(8.2369e-6) == 675           # tt, swap low


@pytest.mark.parametrize("trip", [0.0, -1e-9, float("nan"), float("inf"), None, 8])
def test_count_refuses_bad_trip(trip):
    with pytest.raises(ValueError):
        margin.phase_averaged_count(trip)


# DECK
def test_code_pins_follow_the_bits():
    lines = margin.code_analysis(5, 3.3).splitlines()
    assert "alter vt0 dc = 3.3" in lines
    assert "alter vt1 dc = 0" in lines
    assert "alter vt2 dc = 3.3" in lines
    assert "alter vt3 dc = 0" in lines
    assert "wrdata margin_code5.txt hmag" in lines


def test_fixture_stops_before_the_open_integrator():
    circuit = margin.fixture_part()
    assert "XINT " in circuit
    assert "XOPEN" not in circuit
    assert ".control" not in circuit


def test_both_runs_share_one_netlist():
    replica = margin.margin_deck("h.inc", "n.inc", margin.REPLICA_ANALYSIS.format(vdd=3.3))
    integrator = margin.margin_deck("h.inc", "n.inc", margin.code_analysis(7, 3.3))
    assert "@" not in replica and "@" not in integrator
    assert replica.split(".control")[0] == integrator.split(".control")[0]


def test_corner_vdd(tmp_path):
    assert margin.corner_vdd(ROOT / "benches" / "corners" / "slow_cold.inc") == 3.0
    broken = tmp_path / "nokit.inc"
    broken.write_text(".param vddd=1.2\n")
    with pytest.raises(margin.BenchError):
        margin.corner_vdd(broken)
