import numpy as np

from hebe.measure import MeasurementError, _checked, crossings


def trip_points(time, control, output, level, start, stop):
    """Control voltage at the one rising and the one falling output edge between start and stop.

    Returns {"rise": volts, "fall": volts}. Raises unless the window holds exactly one edge of each kind.
    """
    time, control = _checked(time, control)
    _, output = _checked(time, output)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    found = {}
    for edge in ("rise", "fall"):
        edges = crossings(time, output, level, edge)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size != 1:
            raise MeasurementError(f"{edges.size} {edge} edges of the output between {start:g} and {stop:g} s, 1 expected")
        found[edge] = float(np.interp(edges[0], time, control))
    return found


def window_distances(low, high, bottom, top):
    """Distance of each trip inside the window, and the worst of each comparator.

    low and high are trip_points of the two outputs. low asserts on a falling control, so its
    rise edge is the falling control trip. Distances are positive inside the window.
    """
    for name, trips in (("low", low), ("high", high)):
        if set(trips) != {"rise", "fall"} or not all(np.isfinite(list(trips.values()))):
            raise MeasurementError(f"the {name} output needs a finite rise and fall trip")
    if not (np.isfinite(bottom) and np.isfinite(top) and bottom < top):
        raise MeasurementError(f"window {bottom!r} to {top!r} V is not a window")
    distances = {
        "low_fall": low["rise"] - bottom,
        "low_rise": low["fall"] - bottom,
        "high_rise": top - high["rise"],
        "high_fall": top - high["fall"],
    }
    distances["low"] = min(distances["low_fall"], distances["low_rise"])
    distances["high"] = min(distances["high_rise"], distances["high_fall"])
    return distances


def hysteresis(trips, asserts_on):
    """Release trip less assert trip, along the control; fails where the two do not enclose a band."""
    if asserts_on == "fall":
        # low: asserted (rise edge) on the way down, released (fall edge) on the way up
        width = trips["fall"] - trips["rise"]
    elif asserts_on == "rise":
        width = trips["rise"] - trips["fall"]
    else:
        raise MeasurementError(f"asserts_on is rise or fall, not {asserts_on!r}")
    if not width > 0:
        raise MeasurementError(f"release lies {1e3 * width:.2f} mV from assert, on the wrong side")
    return float(width)


def step_charge(time, current, at, span, guard):
    """Step in the integrated current at time at, from lines fitted over span on each side.

    The lines leave out guard on each side of at, so the slow charge of the input gates is taken
    away and only the charge of the step remains.
    """
    time, current = _checked(time, current)
    if not 0 < guard < span:
        raise MeasurementError("guard must be positive and shorter than span")
    if at - span < time[0] or at + span > time[-1]:
        raise MeasurementError(f"fit windows around {at:g} s lie outside the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    levels = []
    for first, last in ((at - span, at - guard), (at + guard, at + span)):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 5:
            raise MeasurementError(f"fewer than 5 points between {first:g} and {last:g} s")
        slope, offset = np.polyfit(time[inside] - at, charge[inside], 1)
        levels.append(offset)
    return float(levels[1] - levels[0])
