import numpy as np

from hebe.measure import MeasurementError


def window_frequency(edges, start, stop, least_cycles=10):
    """Cycles counted between the first and last rising edge inside [start, stop], over their span."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edges must be a one-dimensional finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must rise strictly")
    if not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least_cycles + 1:
        raise MeasurementError(f"only {inside.size} edges between {start:g} and {stop:g} s; {least_cycles + 1} needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def drift_pct(edges, early, late, width):
    """Signed frequency change in percent from the window starting at early to the window ending at late."""
    if not late - width > early + width:
        raise MeasurementError("the two windows overlap")
    first = window_frequency(edges, early, early + width)
    last = window_frequency(edges, late - width, late)
    return 100.0 * (last - first) / first


def worst_drift_pct(drifts):
    """Largest magnitude among named drifts, with its name."""
    if not drifts:
        raise MeasurementError("no drift to judge")
    values = {name: float(value) for name, value in drifts.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a drift is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def code_overlap_pct(low, high):
    """Least overlap of bands k and k + 1, as a share of the narrower span, for every code step.

    low[k] and high[k] are band k's frequencies at the bottom and top of the window. A gap counts
    as negative overlap. A step whose band starts no faster than the one before runs the wrong way,
    which a binary search cannot use, so it counts as a gap of that reversal.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise MeasurementError("need two or more bands, each with a low and a high frequency")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("a band frequency is missing")
    span = high - low
    if np.any(span <= 0):
        raise MeasurementError("a band does not rise with control voltage")
    rise = np.diff(low)
    overlap = np.where(rise > 0, high[:-1] - low[1:], rise)
    narrower = np.minimum(span[:-1], span[1:])
    return float(np.min(100 * overlap / narrower))
