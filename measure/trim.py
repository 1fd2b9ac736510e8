import math
import re
from pathlib import Path

import numpy as np

from model.loop import TRIM_CODES, TRIM_DESIGN_CODE, bank_ratio as _bank_ratio

TCLK_HZ = 81.92e6
TCLK_PERIOD_S = 1.0 / TCLK_HZ
COUNT_LIMIT = 1023                      # 10-bit counter stops here

# Design RC as a count: the mean of the timer's counts with swap low and high (675 and
# 670) in the trim bench at tt and 27 C, which the extracted first integrator does not enter
REPLICA_DESIGN_COUNT = 672.5

# C(CODE) OF THE FIRST INTEGRATOR
# The replica does not see the wiring on x1, so the table adds the extracted wiring of
# sp_int1 to every code: the capacitance between x1p and x1n in full, and a quarter of
# each node's capacitance to other nets, as a floating load. The schematic has none.
UNIT_PF = 1.627                         # cap_cmim 32.88 um square
DESIGN_PF = 58 * UNIT_PF                # C(7) of the schematic, which gives the design f_u
X1_NODES = ("xp", "xn")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)[fF]?", text)
    if not match:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def _netlist_lines(path, depth=0):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if include and depth < 2:
            lines += _netlist_lines(path.parent / include.group(1), depth + 1)
        else:
            lines.append(line)
    return lines


def x1_wiring_pf(netlist, cell="sp_int1"):
    """Floating wiring capacitance on x1 in the netlist that a run simulates, in pF."""
    inside = found = False
    total = 0.0
    for line in _netlist_lines(netlist):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"capacitor line {line!r} is short")
            ends = {fields[1].lower(), fields[2].lower()}
            value = _farads(fields[3])
            if ends == set(X1_NODES):
                total += value
            elif ends & set(X1_NODES):
                total += value / 4
    if not found:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    return total * 1e12


def count_from_time(trip_s):
    """Whole TCLK periods from start to trip, as the counter holds them.

    A replica that never trips is passed as math.inf and reads as the
    saturated count.
    """
    if trip_s is None:
        raise ValueError("no trip time")
    trip_s = float(trip_s)
    if math.isnan(trip_s) or trip_s < 0:
        raise ValueError(f"bad trip time {trip_s}")
    if trip_s >= (COUNT_LIMIT + 1) * TCLK_PERIOD_S:
        return COUNT_LIMIT
    return min(int(math.floor(trip_s * TCLK_HZ)), COUNT_LIMIT)


COUNT_BITS = 10


def count_from_levels(levels_v, vddd_v):
    """COUNT[9:0] from its pin voltages at DONE, LSB first.

    A level must lie within a fifth of VDDD of a rail. The bridges put an
    unknown bit at half of VDDD, and that must never read as a 0 or a 1.
    """
    if not (isinstance(vddd_v, (int, float, np.floating)) and math.isfinite(vddd_v) and vddd_v > 0):
        raise ValueError(f"bad VDDD {vddd_v!r}")
    levels_v = list(levels_v)
    if len(levels_v) != COUNT_BITS:
        raise ValueError(f"{len(levels_v)} COUNT levels, expected {COUNT_BITS}")
    count = 0
    for bit, level in enumerate(levels_v):
        if not (isinstance(level, (int, float, np.floating)) and math.isfinite(level)):
            raise ValueError(f"COUNT[{bit}] level {level!r} is not a number")
        if abs(level) <= 0.2 * vddd_v:
            continue
        if abs(level - vddd_v) <= 0.2 * vddd_v:
            count |= 1 << bit
            continue
        raise ValueError(f"COUNT[{bit}] at {level:.3f} V is neither 0 nor VDDD ({vddd_v:.3f} V)")
    return count


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} {value!r} is not a number")
    if not math.isfinite(value) or int(value) != value:
        raise ValueError(f"{what} {value!r} is not a whole number")
    return int(value)


def checked_count(count):
    """Return a counter value that the procedure can use, or raise."""
    if count is None:
        raise ValueError("count missing")
    count = _whole(count, "count")
    if count < 0 or count > COUNT_LIMIT:
        raise ValueError(f"count {count} outside 0..{COUNT_LIMIT}")
    if count == COUNT_LIMIT:
        raise ValueError(f"count saturated at {COUNT_LIMIT}, replica did not trip")
    return count


def averaged_count(count_low, count_high):
    """Mean of the counts taken with swap low and swap high.

    The comparator offset moves the two trip points in opposite directions,
    so it cancels to first order in the mean.
    """
    return 0.5 * (checked_count(count_low) + checked_count(count_high))


def bank_ratio(code):
    """C(code) / C_span of the trim bank."""
    code = _whole(code, "trim code")
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} outside {TRIM_CODES[0]}..{TRIM_CODES[-1]}")
    return float(_bank_ratio(code))


def capacitance_pf(code, wiring_pf=0.0):
    """Floating capacitance on x1 at a code, units and wiring."""
    if not (isinstance(wiring_pf, (int, float)) and math.isfinite(wiring_pf) and wiring_pf >= 0):
        raise ValueError(f"bad wiring capacitance {wiring_pf!r}")
    return 60 * UNIT_PF * bank_ratio(code) + wiring_pf


def predicted_ugf_ratio(count, code, design_count=REPLICA_DESIGN_COUNT, wiring_pf=0.0):
    """f_u / design expected at a code, for a part whose replica gave count.

    The count is proportional to RC, and f_u to 1 / (R C(code)).
    """
    if not all(isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
               and value > 0 for value in (count, design_count)):
        raise ValueError(f"bad count {count!r} or design count {design_count!r}")
    return (design_count / count) * DESIGN_PF / capacitance_pf(code, wiring_pf)


def pick_code(count, design_count=REPLICA_DESIGN_COUNT, wiring_pf=0.0):
    """Code whose f_u lies nearest the design value.

    Nearest in f_u is nearest in 1/C, not in C, which matters at the low codes
    where one step is the larger share of C.
    """
    errors = [abs(predicted_ugf_ratio(count, code, design_count, wiring_pf) - 1.0) for code in TRIM_CODES]
    return int(TRIM_CODES[errors.index(min(errors))])


def error_pct(measured, design):
    """Signed error of a measured value against its design value, in %."""
    if not all(isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
               for value in (measured, design)) or not design > 0:
        raise ValueError(f"bad value {measured!r} against design {design!r}")
    return 100.0 * (measured - design) / design


# MARGIN BETWEEN CODES
def half_steps(code, wiring_pf=0.0):
    """Half a step to each neighbour, nearest in 1/C, as f_u ratios (low side, high side).

    A part trimmed to code lies between the boundaries with its neighbours, where
    the predicted f_u of two codes are equally far from design. The end codes have
    one neighbour, and a part beyond them is outside the bank's range, so the
    missing side is given as None.
    """
    capacitance = capacitance_pf(code, wiring_pf)
    low = high = None
    if code > TRIM_CODES[0]:
        below = capacitance_pf(code - 1, wiring_pf)
        low = (capacitance - below) / (capacitance + below)
    if code < TRIM_CODES[-1]:
        above = capacitance_pf(code + 1, wiring_pf)
        high = (above - capacitance) / (above + capacitance)
    return low, high


def worst_residual_pct(code, prediction_error_pct, wiring_pf=0.0):
    """Largest |f_u error| of a part trimmed to code, with the procedure's own error.

    A part at the boundary toward one neighbour is predicted at 1 + high (or
    1 - low), and lands at that times (1 + e), with e the signed prediction error
    (simulated against predicted f_u at the code).
    """
    if not (isinstance(prediction_error_pct, (int, float, np.floating)) and math.isfinite(prediction_error_pct)):
        raise ValueError(f"bad prediction error {prediction_error_pct!r}")
    error = prediction_error_pct / 100.0
    low, high = half_steps(code, wiring_pf)
    sides = []
    if high is not None:
        sides.append((1 + high) * (1 + error) - 1)
    if low is not None:
        sides.append(1 - (1 - low) * (1 + error))
    return 100.0 * max(sides)


def prediction_error_pct(simulated_hz, count, code, design_hz, design_count=REPLICA_DESIGN_COUNT, wiring_pf=0.0):
    """Signed error of the simulated f_u at code against the procedure's prediction, in %."""
    predicted_hz = design_hz * predicted_ugf_ratio(count, code, design_count, wiring_pf)
    return error_pct(simulated_hz, predicted_hz)
