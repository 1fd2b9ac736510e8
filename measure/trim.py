import math

import numpy as np

from model.loop import TRIM_CODES, TRIM_DESIGN_CODE, bank_ratio as _bank_ratio

TCLK_HZ = 81.92e6
TCLK_PERIOD_S = 1.0 / TCLK_HZ
COUNT_LIMIT = 1023                      # 10-bit counter stops here

# Averaged replica count at tt, 27 C, taken as the design RC
REPLICA_DESIGN_COUNT = 672.0

# C(CODE) OF THE DRAWN FIRST INTEGRATOR
# The replica does not see the wiring on x1, so the table adds it to every code.
# From build/signoff/sinter_pair_int1/netlists/sp_int1.spice: 788 fF between x1p
# and x1n, and 638 and 787 fF from each to other nets, which count a quarter each
# as a floating load.
UNIT_PF = 1.117                         # cap_cmim 27.235 um square
X1_WIRING_PF = 0.788 + (0.638 + 0.787) / 4
DESIGN_PF = 58 * UNIT_PF                # C(7) of the schematic, which gives the design f_u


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


def capacitance_pf(code, wiring_pf=X1_WIRING_PF):
    """Floating capacitance on x1 at a code, units and wiring."""
    if not (isinstance(wiring_pf, (int, float)) and math.isfinite(wiring_pf) and wiring_pf >= 0):
        raise ValueError(f"bad wiring capacitance {wiring_pf!r}")
    return 60 * UNIT_PF * bank_ratio(code) + wiring_pf


def predicted_ugf_ratio(count, code, design_count=REPLICA_DESIGN_COUNT, wiring_pf=X1_WIRING_PF):
    """f_u / design expected at a code, for a part whose replica gave count.

    The count is proportional to RC, and f_u to 1 / (R C(code)).
    """
    if not all(isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)
               and value > 0 for value in (count, design_count)):
        raise ValueError(f"bad count {count!r} or design count {design_count!r}")
    return (design_count / count) * DESIGN_PF / capacitance_pf(code, wiring_pf)


def pick_code(count, design_count=REPLICA_DESIGN_COUNT, wiring_pf=X1_WIRING_PF):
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
