import numpy as np

from hebe.measure import MeasurementError


def hold_margin_pct(target, low, high):
    """Distance of target from the nearer end of [low, high], in percent of target; negative outside."""
    values = np.array([target, low, high], float)
    if not np.all(np.isfinite(values)) or not target > 0:
        raise MeasurementError("target, low and high must be finite with a positive target")
    if not high > low:
        raise MeasurementError(f"band reach {low:g} to {high:g} does not rise with control voltage")
    return float(100.0 * min(target - low, high - target) / target)


def worst_margin(margins):
    """Smallest of named margins, with its name."""
    if not margins:
        raise MeasurementError("no margin to judge")
    values = {name: float(value) for name, value in margins.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a margin is not finite")
    name = min(values, key=values.get)
    return name, values[name]


def trip_margin(points):
    """Least distance of each lock point inside its own pair of trips, in volts; negative past a trip.

    points holds (lock, low, high) triples, one for each temperature end.
    """
    points = [tuple(float(value) for value in point) for point in points]
    if not points:
        raise MeasurementError("no lock point to judge")
    distances = []
    for lock, low, high in points:
        if not all(np.isfinite([lock, low, high])):
            raise MeasurementError("lock point and trips must be finite")
        if not high > low:
            raise MeasurementError(f"trips {low:g} and {high:g} V are not in order")
        distances.append(min(lock - low, high - lock))
    return float(min(distances))


def loop_extremes(figures):
    """Lowest and highest bandwidth (Hz) and lowest phase margin (degrees) over loop figures."""
    if not figures:
        raise MeasurementError("no loop figures to judge")
    try:
        bandwidths = np.array([figure["bandwidth_hz"] for figure in figures], float)
        margins = np.array([figure["phase_margin_deg"] for figure in figures], float)
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"loop figures lack {error}") from None
    if not (np.all(np.isfinite(bandwidths)) and np.all(np.isfinite(margins))):
        raise MeasurementError("a bandwidth or phase margin is not finite")
    if not np.all(bandwidths > 0):
        raise MeasurementError("a bandwidth is not positive")
    return {"lowest_bandwidth_hz": float(bandwidths.min()), "highest_bandwidth_hz": float(bandwidths.max()),
            "lowest_phase_margin_deg": float(margins.min())}
