import math
from pathlib import Path

import numpy as np
import pytest

from measure.trim import (
    COUNT_LIMIT, TCLK_PERIOD_S, UNIT_PF, averaged_count, bank_ratio, capacitance_pf,
    checked_count, count_from_levels, count_from_time, error_pct, half_steps, pick_code, predicted_ugf_ratio,
    prediction_error_pct, worst_residual_pct, x1_wiring_pf)

DESIGN_COUNT = 672.0
PERIOD_NS = 1e3 / 81.92


# COUNT
def test_period_is_the_bench_clock():
    assert TCLK_PERIOD_S * 1e9 == pytest.approx(12.207, abs=1e-3)


def test_count_is_whole_periods():
    assert count_from_time(8e-6) == 655                          # 655.36 periods
    assert count_from_time(650.9 * PERIOD_NS * 1e-9) == 650      # never rounds up
    assert count_from_time(651.0001 * PERIOD_NS * 1e-9) == 651
    assert count_from_time(0.0) == 0


def test_count_saturates():
    assert count_from_time(1022.5 * PERIOD_NS * 1e-9) == 1022
    assert count_from_time(1023.5 * PERIOD_NS * 1e-9) == COUNT_LIMIT
    assert count_from_time(20e-6) == COUNT_LIMIT
    assert count_from_time(math.inf) == COUNT_LIMIT


@pytest.mark.parametrize("trip", [None, -1e-9, math.nan, "late"])
def test_count_refuses_bad_time(trip):
    with pytest.raises(ValueError):
        count_from_time(trip)


# CHECKED AND AVERAGED COUNT
def test_checked_count_passes_good_values():
    assert checked_count(672) == 672
    assert checked_count(1022) == 1022
    assert checked_count(np.int64(5)) == 5


@pytest.mark.parametrize("count", [None, COUNT_LIMIT, 1024, -1, 650.5, "650", True, math.nan])
def test_checked_count_rejects(count):
    with pytest.raises(ValueError):
        checked_count(count)


def test_average_of_swapped_counts():
    assert averaged_count(674, 670) == 672.0
    assert averaged_count(670, 675) == 672.5
    assert averaged_count(675, 670) == 672.5


@pytest.mark.parametrize("low, high", [(COUNT_LIMIT, 670), (670, COUNT_LIMIT), (None, 670), (670, None)])
def test_average_rejects_saturated_or_missing(low, high):
    with pytest.raises(ValueError):
        averaged_count(low, high)


def _trip_s(threshold, tau=7.38e-6, start=1.0, final=2.0):
    return tau * math.log((final - start) / (final - threshold))


def test_comparator_offset_cancels():
    # 5 mV moves a single count by about nine, the average by at most one
    threshold = 1.0 + 2.0 / 3.0
    clean = count_from_time(_trip_s(threshold))
    low = count_from_time(_trip_s(threshold + 5e-3))
    high = count_from_time(_trip_s(threshold - 5e-3))
    assert low - clean > 5 and clean - high > 5
    assert abs(averaged_count(low, high) - clean) <= 1


# CODE PICKER
def test_bank_law():
    assert bank_ratio(0) == pytest.approx(44 / 60)
    assert bank_ratio(7) == pytest.approx(58 / 60)
    assert bank_ratio(15) == pytest.approx(74 / 60)
    for code in (-1, 16, 2.5, None, "7"):
        with pytest.raises(ValueError):
            bank_ratio(code)


def test_design_count_picks_design_code():
    assert pick_code(DESIGN_COUNT, DESIGN_COUNT, 0.0) == 7
    assert predicted_ugf_ratio(DESIGN_COUNT, 7, DESIGN_COUNT, 0.0) == pytest.approx(1.0)


def test_picker_moves_the_right_way():
    # a long count means a large RC, which needs less C, so a lower code
    assert pick_code(1.21 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 2
    assert pick_code(0.81 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 14
    assert pick_code(1.04 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 6
    assert pick_code(0.96 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 8


def test_predicted_ratio_sign():
    # f_u falls with count and with code
    assert predicted_ugf_ratio(1.1 * DESIGN_COUNT, 7, DESIGN_COUNT, 0.0) == pytest.approx(1 / 1.1)
    assert predicted_ugf_ratio(DESIGN_COUNT, 8, DESIGN_COUNT, 0.0) < 1.0 < predicted_ugf_ratio(DESIGN_COUNT, 6, DESIGN_COUNT, 0.0)


def test_picker_is_nearest_in_inverse_capacitance():
    # between codes 2 and 3, RC 1.1839 times design is nearer code 3 in 1/C
    # (errors +2.06% and -2.02%), though nearer code 2 in C
    assert pick_code(1.1839 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 3


@pytest.mark.parametrize("lower", [1, 2, 6, 7, 13, 14])
def test_midway_residual_within_half_step(lower):
    upper = lower + 1
    ratio = bank_ratio(7) * (1 / bank_ratio(lower) + 1 / bank_ratio(upper)) / 2
    half_step = (predicted_ugf_ratio(DESIGN_COUNT, lower, DESIGN_COUNT, 0.0)
                 - predicted_ugf_ratio(DESIGN_COUNT, upper, DESIGN_COUNT, 0.0)) / (2 * ratio)
    for nudge in (1 - 1e-6, 1.0, 1 + 1e-6):
        count = ratio * nudge * DESIGN_COUNT
        code = pick_code(count, DESIGN_COUNT, 0.0)
        assert code in (lower, upper)
        residual = abs(predicted_ugf_ratio(count, code, DESIGN_COUNT, 0.0) - 1)
        assert residual <= half_step * (1 + 1e-5)
    assert pick_code(ratio * (1 - 1e-6) * DESIGN_COUNT, DESIGN_COUNT, 0.0) == upper
    assert pick_code(ratio * (1 + 1e-6) * DESIGN_COUNT, DESIGN_COUNT, 0.0) == lower


def test_picker_clamps_beyond_the_bank():
    assert pick_code(2.0 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 0
    assert pick_code(0.5 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 15


def test_wiring_adds_to_every_code():
    assert capacitance_pf(7, 0.0) == pytest.approx(58 * UNIT_PF)
    assert capacitance_pf(0, 1.0) - capacitance_pf(0, 0.0) == pytest.approx(1.0)
    assert capacitance_pf(15, 1.0) - capacitance_pf(15, 0.0) == pytest.approx(1.0)
    for wiring in (-0.1, math.nan, None):
        with pytest.raises(ValueError):
            capacitance_pf(7, wiring)


def test_wiring_lowers_the_prediction():
    # 1 pF more on x1 at the design count gives f_u 58 U / (58 U + 1 pF) of design
    ratio = predicted_ugf_ratio(DESIGN_COUNT, 7, DESIGN_COUNT, 1.0)
    assert ratio == pytest.approx(58 * UNIT_PF / (58 * UNIT_PF + 1.0))
    assert predicted_ugf_ratio(DESIGN_COUNT, 7, DESIGN_COUNT, 0.5) < 1.0
    # so a part at the design count takes a lower code than the bank law alone
    assert pick_code(0.99 * DESIGN_COUNT, DESIGN_COUNT, 0.0) == 7
    assert pick_code(0.99 * DESIGN_COUNT, DESIGN_COUNT, 2 * UNIT_PF) == 6


@pytest.mark.parametrize("count", [None, 0, -5.0, math.nan, "672"])
def test_picker_refuses_bad_count(count):
    with pytest.raises(ValueError):
        pick_code(count, DESIGN_COUNT, 0.0)


# ERROR FIGURE
def test_error_pct_sign_and_scale():
    assert error_pct(61.2e3, 60e3) == pytest.approx(2.0)
    assert error_pct(58.8e3, 60e3) == pytest.approx(-2.0)
    for measured, design in ((None, 60e3), (60e3, 0.0), (math.nan, 60e3)):
        with pytest.raises(ValueError):
            error_pct(measured, design)


# WIRING FROM THE NETLIST
EXTRACTED = """* extracted
.subckt sp_int1 inp inn xp xn vssa
Cw0 xp xn 8e-13
Cw1 xp vssa 4e-13
Cw2 b0p xn 2e-13
Cw3 b0p b0n 5e-13
.ends
.subckt sp_int2 xp xn vssa
Cw0 xp xn 9e-12
.ends
"""


def test_wiring_of_an_extracted_netlist(tmp_path):
    # 0.8 pF across x1 in full, 0.4 and 0.2 pF to other nets a quarter each, and
    # the other integrator and the nets away from x1 not at all
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert x1_wiring_pf(netlist) == pytest.approx(0.8 + (0.4 + 0.2) / 4)


def test_wiring_follows_includes_and_suffixes(tmp_path):
    (tmp_path / "int1.spice").write_text(EXTRACTED.replace("8e-13", "800f"))
    netlist = tmp_path / "netlist.inc"
    netlist.write_text(f".include {tmp_path / 'int1.spice'}\n")
    assert x1_wiring_pf(netlist) == pytest.approx(0.95)


def test_schematic_has_no_wiring():
    schematic = Path(__file__).resolve().parents[1] / "spice" / "sp_int1.spice"
    assert x1_wiring_pf(schematic) == 0.0


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        x1_wiring_pf(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt sp_int2 xp xn\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        x1_wiring_pf(other)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.replace("4e-13", "4x"))
    with pytest.raises(ValueError):
        x1_wiring_pf(garbled)


# MARGIN BETWEEN CODES
def test_half_steps_meet_between_codes():
    for code in range(15):
        _, high = half_steps(code)
        low_next, _ = half_steps(code + 1)
        # The boundary seen from both codes is the same f_u
        ratio = capacitance_pf(code + 1) / capacitance_pf(code)
        assert (1 + high) == pytest.approx((1 - low_next) * ratio)


def test_half_steps_at_the_ends():
    assert half_steps(0)[0] is None
    assert half_steps(15)[1] is None


def test_worst_residual_at_a_slow_code():
    # Code 2 with the slow_cold prediction error of -0.90 % lands near 3.0 %
    assert worst_residual_pct(2, -0.90) == pytest.approx(3.01, abs=0.01)
    assert worst_residual_pct(7, 0.0) == pytest.approx(100 * half_steps(7)[0])


def test_worst_residual_takes_the_worse_side():
    low, high = half_steps(7)
    assert worst_residual_pct(7, 0.5) == pytest.approx(100 * ((1 + high) * 1.005 - 1))
    assert worst_residual_pct(7, -0.5) == pytest.approx(100 * (1 - (1 - low) * 0.995))


@pytest.mark.parametrize("error", [math.nan, math.inf, None, "1"])
def test_worst_residual_refuses_bad_error(error):
    with pytest.raises(ValueError):
        worst_residual_pct(7, error)


def test_prediction_error_sign():
    count = 700.0
    predicted = 1e5 * predicted_ugf_ratio(count, 7)
    assert prediction_error_pct(predicted * 0.99, count, 7, 1e5) == pytest.approx(-1.0)


# COUNT FROM THE TIMER PINS
def _levels(count, vddd_v=1.2):
    return [vddd_v if (count >> bit) & 1 else 0.0 for bit in range(10)]


@pytest.mark.parametrize("count", [0, 1, 2, 512, 675, 670, 1023])
def test_count_from_levels_known_values(count):
    assert count_from_levels(_levels(count), 1.2) == count


def test_count_from_levels_is_lsb_first():
    levels = [1.2] + [0.0] * 9
    assert count_from_levels(levels, 1.2) == 1
    assert count_from_levels(levels[::-1], 1.2) == 512


def test_count_from_levels_takes_levels_near_the_rails():
    levels = _levels(675, 1.08)
    levels[0] -= 0.2                       # 0.88 V on a 1.08 V high
    levels[1] = 0.2                        # a slow low still within a fifth
    assert count_from_levels(levels, 1.08) == 675 - 2


@pytest.mark.parametrize("level", [0.6, 0.3, 0.9, 1.5, -0.3, math.nan, None, "1.2"])
def test_count_from_levels_refuses_a_bad_level(level):
    levels = _levels(675)
    levels[3] = level
    with pytest.raises(ValueError):
        count_from_levels(levels, 1.2)


@pytest.mark.parametrize("levels", [[], _levels(675)[:9], _levels(675) + [0.0]])
def test_count_from_levels_wants_ten_bits(levels):
    with pytest.raises(ValueError):
        count_from_levels(levels, 1.2)


@pytest.mark.parametrize("vddd_v", [0.0, -1.2, math.nan, None])
def test_count_from_levels_refuses_a_bad_supply(vddd_v):
    with pytest.raises(ValueError):
        count_from_levels(_levels(5), vddd_v)
