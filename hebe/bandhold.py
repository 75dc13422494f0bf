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
