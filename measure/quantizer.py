import numpy as np


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("trace needs two equal columns of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("trace time runs backwards")
    return time, value


def sample(time, value, instants):
    """Trace value at each instant, linearly interpolated; instants must lie inside the trace."""
    time, value = _trace(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants {instants.min():.4g} to {instants.max():.4g} s outside the trace")
    return np.interp(instants, time, value)


def crossing(time, value, level, start, stop, rising):
    """First time in [start, stop] where the trace passes level in the given direction."""
    time, value = _trace(time, value)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise ValueError(f"no trace points between {start:.4g} and {stop:.4g} s")
    t = time[inside]
    v = value[inside] - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(found) == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g} between {start:.4g} and {stop:.4g} s")
    k = found[0]
    if t[k + 1] == t[k]:
        return float(t[k])
    return float(t[k] + (t[k + 1] - t[k]) * (0 - v[k]) / (v[k + 1] - v[k]))


def ramp_trips(inputs, decisions):
    """Trip points of a comparator driven by a ramp that rises and then falls back.

    inputs holds the input at each clock edge and decisions the output (0 or 1)
    that edge gave. Returns the trip met while the input rises and the one met
    while it falls, each half-way between the two edges about the change. A
    comparator that decides 1 below its trip (the lower comparator of the
    quantizer, fed a falling then rising ramp) is handled the same way, since
    only the direction of the input matters.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or len(inputs) < 4:
        raise ValueError("ramp needs equal lists of at least four edges")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("ramp input holds a non-finite value")

    steps = np.diff(inputs)
    turn = int(np.argmax(np.abs(inputs - inputs[0])))
    if turn in (0, len(inputs) - 1):
        raise ValueError("ramp does not turn back")
    first, second = slice(0, turn + 1), slice(turn, len(inputs))
    up_first = inputs[turn] > inputs[0]

    trips = []
    for part in (first, second):
        level = inputs[part]
        decided = decisions[part]
        changes = np.nonzero(np.diff(decided))[0]
        if len(changes) == 0:
            raise ValueError("the decision does not change on one side of the ramp")
        if len(changes) > 1:
            raise ValueError("the decision changes more than once on one side of the ramp")
        k = changes[0]
        trips.append(0.5 * (level[k] + level[k + 1]))
    if np.any(steps[:turn] * (1 if up_first else -1) < 0):
        raise ValueError("first side of the ramp is not monotonic")

    rising, falling = (trips[0], trips[1]) if up_first else (trips[1], trips[0])
    return rising, falling


def hysteresis(rising_trip, falling_trip):
    """Trip point and hysteresis width of one comparator.

    The width is the trip met by a rising input less the one met by a falling
    input, so a comparator that holds its last decision gives a positive width.
    """
    return 0.5 * (rising_trip + falling_trip), rising_trip - falling_trip


def transition_time(time, value, start, stop, low=0.1, high=0.9):
    """10-90 time of the one step of a trace in [start, stop], from its levels at both ends."""
    time, value = _trace(time, value)
    first, last = sample(time, value, [start, stop])
    swing = last - first
    if abs(swing) < 1e-9:
        raise ValueError(f"no step between {start:.4g} and {stop:.4g} s")
    rising = swing > 0
    t_low = crossing(time, value, first + low * swing, start, stop, rising)
    t_high = crossing(time, value, first + high * swing, start, stop, rising)
    if t_high < t_low:
        raise ValueError("trace passes 90% before 10%")
    return t_high - t_low


def half_time(time, value, step_s, stop):
    """Time from step_s until the trace has moved half of its change up to stop."""
    time, value = _trace(time, value)
    before, after = sample(time, value, [step_s, stop])
    change = after - before
    if abs(change) < 1e-9:
        raise ValueError(f"no change between {step_s:.4g} and {stop:.4g} s")
    return crossing(time, value, before + 0.5 * change, step_s, stop, change > 0) - step_s
