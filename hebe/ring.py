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


def band_for_target(measure_codes, target, codes=16, first=(8, 15)):
    """Band whose frequency at one control voltage lies nearest target, from its bracket.

    measure_codes takes a list of codes and returns their frequencies, so the codes of one call
    can run side by side. On bands that rise with the code the answer equals that of successive
    approximation: the highest code at or under target, or the code above it where that lies nearer.
    After the first two codes, each call measures the code that the period, taken as straight in
    the code between the two measured codes nearest target, puts at target, and the code above it.
    """
    if codes < 2 or len(first) != 2 or first[0] == first[1] or not all(0 <= code < codes for code in first):
        raise MeasurementError("need two bands or more and two different first codes among them")
    known = {}

    def ask(wanted):
        wanted = sorted(code for code in set(wanted) if code not in known)
        if not wanted:
            return
        found = [float(value) for value in measure_codes(wanted)]
        if len(found) != len(wanted) or not np.all(np.isfinite(found)) or min(found) <= 0:
            raise MeasurementError(f"codes {wanted} gave frequencies {found}")
        known.update(zip(wanted, found))

    def nearer(code):
        return code if abs(known[code] - target) <= abs(known[code + 1] - target) else code + 1

    ask(first)
    while True:
        low = max((code for code in known if known[code] <= target), default=None)
        high = min((code for code in known if known[code] > target), default=None)
        if low == codes - 1:
            return low
        if high == 0:
            ask([1])
            return nearer(0)
        if low is not None and low + 1 == high:
            return nearer(low)

        # the period is close to straight in the code, so the two nearest codes predict the bracket
        (c0, f0), (c1, f1) = sorted(sorted(known.items(), key=lambda item: abs(1 / item[1] - 1 / target))[:2])
        if f1 == f0:
            raise MeasurementError(f"codes {c0} and {c1} run at the same frequency")
        guess = c0 + (1 / target - 1 / f0) / (1 / f1 - 1 / f0) * (c1 - c0)
        floor = 0 if low is None else low
        ceiling = codes - 1 if high is None else high - 1
        code = int(min(max(np.floor(guess), floor), ceiling))
        ask([code, code + 1] if code + 1 < codes else [code])
