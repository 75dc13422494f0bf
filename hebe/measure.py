import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated between points."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, least_cycles=4):
    """Mean frequency over the whole rising-edge periods after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s; {least_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edges_between(edges, start, stop):
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def detector_offsets(ref_edges, div_edges):
    """fdiv edge minus the nearest fref edge, for each fref edge with an fdiv edge within half a period."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasurementError("too few detector edges")
    index = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(index - 1, 0, div_edges.size - 1)]
    after = div_edges[np.clip(index, 0, div_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    offset = nearest - ref_edges
    keep = np.abs(offset) < np.median(np.diff(ref_edges)) / 2
    return ref_edges[keep], offset[keep]


def delayed_crossings(crossings, sources, step_at):
    """The detector-input crossings of the source edges moved by a step at step_at, first one first.

    Each crossing is matched to the latest source edge before it, so a source edge just ahead of
    step_at whose crossing lands after it is not taken for the first delayed one.
    """
    crossings, sources = np.asarray(crossings, float), np.asarray(sources, float)
    if crossings.ndim != 1 or sources.ndim != 1 or crossings.size < 2 or sources.size < 2:
        raise MeasurementError("too few crossings or source edges")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(sources))):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(sources) <= 0) or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("edges must rise strictly")
    period = float(np.median(np.diff(sources)))
    index = np.searchsorted(sources, crossings, side="right") - 1
    known = index >= 0
    lag = crossings[known] - sources[index[known]]
    if np.any(lag >= period / 2):
        raise MeasurementError("a crossing lies more than half a period after its source edge")
    moved = sources[index[known]] > step_at
    if not moved.any():
        raise MeasurementError(f"no source edge after {step_at:g} s")
    return crossings[known][moved]


def lock_state(ref_edges, div_edges, osc_edges, modulus, cycles=20, wander=10e-12):
    """(locked, mean offset) over the last cycles reference periods.

    Locked means every one of those periods holds exactly modulus oscillator edges and the
    fdiv-minus-fref offset moves by less than wander.
    """
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < cycles + 1:
        raise MeasurementError(f"{ref_edges.size} reference edges; {cycles + 1} needed")
    window = ref_edges[-(cycles + 1):]
    counts = [edges_between(osc_edges, start, stop) for start, stop in zip(window[:-1], window[1:])]
    times, offsets = detector_offsets(window[:-1], div_edges)
    settled = offsets.size == cycles and np.ptp(offsets) < wander
    locked = all(count == modulus for count in counts) and settled
    mean = float(np.mean(offsets)) if offsets.size else float("nan")
    return locked, mean


def static_phase_error(ref_edges, div_edges, cycles=20):
    """Magnitude of the mean fdiv-minus-fref offset over the last cycles reference edges.

    The offset's sign only says which way the pump is unbalanced, so an fdiv that leads by
    200 ps is as far out as one that lags by 200 ps.
    """
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < cycles:
        raise MeasurementError(f"{ref_edges.size} reference edges; {cycles} needed")
    _, offsets = detector_offsets(ref_edges[-cycles:], div_edges)
    if offsets.size != cycles:
        raise MeasurementError("an fdiv edge is missing near a reference edge")
    return float(abs(np.mean(offsets)))



def offset_drift(ref_edges, div_edges, cycles=20):
    """Change of the fdiv-minus-fref offset across the last cycles reference edges, from a fitted line.

    Signed: positive when fdiv moves later. A loop still creeping to its final phase shows here
    even when every offset lies within the lock window.
    """
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < cycles or cycles < 3:
        raise MeasurementError(f"{ref_edges.size} reference edges; {max(cycles, 3)} needed")
    times, offsets = detector_offsets(ref_edges[-cycles:], div_edges)
    if offsets.size != cycles:
        raise MeasurementError("an fdiv edge is missing near a reference edge")
    slope = np.polyfit(times - times[0], offsets, 1)[0]
    return float(slope * (times[-1] - times[0]))

def reference_spur_dbc(osc_edges, ref_period, modulus):
    """Level of the first reference sideband, from the oscillator's rising edges.

    The edges must span a whole number of reference periods; their deviation from a straight
    line is the phase modulation, and a tone of peak beta radians gives sidebands of beta/2.
    """
    osc_edges = np.asarray(osc_edges, float)
    periods = osc_edges.size // modulus
    if periods < 2:
        raise MeasurementError("fewer than two reference periods of oscillator edges")
    edges = osc_edges[:periods * modulus]
    cycle = np.arange(edges.size)
    slope, intercept = np.polyfit(cycle, edges, 1)
    if abs(slope * modulus - ref_period) > 0.01 * ref_period:
        raise MeasurementError(f"oscillator period {slope:.4g} s is not the reference period over {modulus}")
    phase = 2 * np.pi * (edges - (slope * cycle + intercept)) / slope
    spectrum = np.fft.rfft(phase) / edges.size
    beta = 2 * abs(spectrum[periods])
    return float(20 * np.log10(max(beta / 2, 1e-15)))


def integral(time, value, start, stop):
    """Integral of value from start to stop, by trapezoids on the simulator's points."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def mean_power(time, current, volts, start, stop):
    """Mean of volts x current between start and stop."""
    return volts * integral(time, current, start, stop) / (stop - start)


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge of whole cycles from start."""
    return integral(time, current, start, start + period * cycles) / cycles


def pulses(time, value, level, start, stop):
    """(rise, fall) of each whole high pulse whose rise lies in [start, stop)."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def cycle_counts(clock_rises, output_rises):
    """Clock periods between successive output rises, rounded, and each one's rounding error."""
    clock_rises, output_rises = np.asarray(clock_rises, float), np.asarray(output_rises, float)
    if clock_rises.size < 2 or output_rises.size < 2:
        raise MeasurementError("too few clock or output edges to count")
    ratio = np.diff(output_rises) / np.median(np.diff(clock_rises))
    counts = np.round(ratio).astype(int)
    return counts, np.abs(ratio - counts)


def line_zero(x, y):
    """x where the least-squares line through (x, y) crosses zero."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasurementError("need two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise MeasurementError("the line is flat, so it has no zero")
    return float(-intercept / slope)


def fitted_slope(offsets, charges, span):
    """Least-squares slope of charge against offset over |offset| <= span."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    keep = np.abs(offsets) <= span
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("need two offsets inside the span")
    return float(np.polyfit(offsets[keep], charges[keep], 1)[0])


def local_slopes(offsets, charges):
    """Slope between each pair of neighbouring offsets."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.unique(offsets).size != offsets.size:
        raise MeasurementError("need two or more distinct offsets, each with a charge")
    order = np.argsort(offsets)
    return np.diff(charges[order]) / np.diff(offsets[order])


def zero_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, interpolated between neighbours."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    sign = np.sign(charges)
    for index in range(offsets.size - 1):
        if sign[index] == 0:
            return float(offsets[index])
        if sign[index] != sign[index + 1]:
            share = charges[index] / (charges[index] - charges[index + 1])
            return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))
    if offsets.size and sign[-1] == 0:
        return float(offsets[-1])
    raise MeasurementError("charge does not change sign across the offsets")


def window_error_pct(current):
    """Worst distance of any point in the window from the mean of the two ends, % of that mean."""
    current = np.asarray(current, float)
    if current.size < 2 or not np.all(np.isfinite(current)):
        raise MeasurementError("need a finite current at both window ends")
    mean = (current[0] + current[-1]) / 2
    if mean == 0:
        raise MeasurementError("zero mean current")
    return float(np.max(np.abs(current - mean)) / abs(mean) * 100)


def mismatch_pct(up, down):
    """Worst |up - down| against their mean, %."""
    up, down = np.abs(np.asarray(up, float)), np.abs(np.asarray(down, float))
    mean = (up + down) / 2
    if up.shape != down.shape or up.size == 0 or np.any(mean == 0):
        raise MeasurementError("need equal, non-zero up and down currents")
    return float(np.max(np.abs(up - down) / mean) * 100)


def carried_band(low_kept, high_kept, low_other, high_other, rate):
    """Band kept for rate at one temperature, and its margin at the other as a share of rate.

    The kept band is the one whose window midpoint lies nearest the rate. The margin is the
    distance of the rate from the nearer end of that band's window at the other temperature,
    negative when the rate lies outside it.
    """
    arrays = [np.asarray(values, float) for values in (low_kept, high_kept, low_other, high_other)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise MeasurementError("need four equal lists of band frequencies")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a band frequency is missing")
    low_kept, high_kept, low_other, high_other = arrays
    band = int(np.argmin(np.abs((low_kept + high_kept) / 2 - rate)))
    return band, float(min(rate - low_other[band], high_other[band] - rate) / rate)


def period_wander(edges, period):
    """Largest distance of any edge from the grid of the given period through the first edge.

    The distance wraps, so an edge a hair early of the grid counts as early, not as almost a
    whole period late.
    """
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasurementError("need three or more edges")
    offset = (edges - edges[0]) % period
    return float(np.max(np.minimum(offset, period - offset)))
