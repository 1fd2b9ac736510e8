import numpy as np

# The ends of a sweep count as the limit only where the transfer has flattened
# to this share of its slope at the crossing
FLAT_SHARE = 0.05


def pair_transfer(x, y):
    """Offset, limit and small-signal slope of a pair's DC transfer y'(x).

    x is the forced differential summing-node voltage, rising, and y the
    differential level-shifted output. The offset is the x where y crosses
    zero, and the limit is half the span of y between the sweep's ends, which
    must lie on the flat parts of the transfer.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise ValueError("sweep needs two equal columns of at least five points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("sweep holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep input must rise")
    if not (y[0] < 0 < y[-1]):
        raise ValueError("output does not pass from negative to positive over the sweep")

    crossings = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(crossings) != 1:
        raise ValueError(f"output crosses zero {len(crossings)} times")
    k = crossings[0]
    offset = x[k] + (x[k + 1] - x[k]) * (-y[k]) / (y[k + 1] - y[k])
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])

    end_slopes = ((y[1] - y[0]) / (x[1] - x[0]), (y[-1] - y[-2]) / (x[-1] - x[-2]))
    if max(abs(s) for s in end_slopes) > FLAT_SHARE * slope:
        raise ValueError("sweep ends before the transfer flattens, so its limit is not reached")
    swing = 0.5 * (y[-1] - y[0])
    return {"offset_v": float(offset), "swing_v": float(swing), "slope": float(slope)}
