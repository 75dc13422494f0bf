import numpy as np

from hebe.measure import MeasurementError, _checked, crossings, detector_offsets, integral


def cycle_charges(time, current, edges, lead, period):
    """Charge of current in each cycle, the cycles starting lead ahead of each edge.

    Each cycle ends where the next begins, and the last one lasts period, so no charge falls
    between two cycles when the edges move.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError("need one or more edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must rise strictly")
    starts = edges - lead
    ends = np.append(starts[1:], starts[-1] + period)
    return np.array([integral(time, current, start, end) for start, end in zip(starts, ends)])


def settle_cycles(charges, step, tolerance=0.02, final_cycles=3):
    """Cycles after a step until the charge per cycle stays within tolerance of the step.

    charges[step] is the first cycle at the new setting, which counts as cycle 1, so a pump
    with no memory gives 1. The settled value is the mean of the last final_cycles charges,
    and the step is measured from the mean of the two cycles before it.
    """
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or not np.all(np.isfinite(charges)):
        raise MeasurementError("charges must be a finite list")
    if step < 2 or charges.size < step + final_cycles + 1:
        raise MeasurementError("need two cycles before the step and more after it than final_cycles")
    final = np.mean(charges[-final_cycles:])
    size = abs(final - np.mean(charges[step - 2:step]))
    if size == 0:
        raise MeasurementError("the step moves no charge")
    outside = np.nonzero(np.abs(charges[step:] - final) > tolerance * size)[0]
    count = int(outside[-1]) + 2 if outside.size else 1
    if count > charges.size - step - final_cycles:
        raise MeasurementError(f"charge per cycle still moving {count} cycles after the step")
    return count


def zero_and_gain(offsets, charges, span):
    """Offset of zero charge per cycle and the slope there, from a line through |offset| <= span."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise MeasurementError("need one charge for each offset")
    keep = np.abs(offsets) <= span
    if np.unique(offsets[keep]).size < 3:
        raise MeasurementError("need three distinct offsets inside the span")
    slope, intercept = np.polyfit(offsets[keep], charges[keep], 1)
    if slope <= 0:
        raise MeasurementError("charge does not rise with the offset")
    return float(-intercept / slope), float(slope)


def charge_delay(time, current, ref_edges, div_edges, lead=1e-9, least_change=40e-12, points=4000):
    """Mean delay of the pump's output charge behind the detector pulse that asks for it.

    At every reference cycle whose fdiv-minus-fref offset differs from the cycle before by
    least_change or more, the earlier cycle's current, aligned on its fref edge, is subtracted.
    The remainder's centroid is taken against the middle of the added pulse, fref plus the mean of
    the two offsets, and the delays are averaged with the added charge as weight.
    """
    time, current = _checked(time, current)
    edges, offsets = detector_offsets(ref_edges, div_edges)
    if edges.size < 3:
        raise MeasurementError("fewer than three reference cycles with an fdiv edge")
    period = float(np.median(np.diff(edges)))
    grid = np.linspace(-lead, period - lead, points, endpoint=False)
    step = grid[1] - grid[0]

    delays, weights = [], []
    for k in range(1, edges.size):
        if abs(offsets[k] - offsets[k - 1]) < least_change or edges[k] - edges[k - 1] > 1.5 * period:
            continue
        if edges[k] + grid[-1] > time[-1] or edges[k - 1] + grid[0] < time[0]:
            continue
        added = np.interp(edges[k] + grid, time, current) - np.interp(edges[k - 1] + grid, time, current)
        charge = float(np.sum(added) * step)
        if charge == 0:
            continue
        centroid = float(np.sum(added * grid) * step) / charge
        delays.append(centroid - 0.5 * (offsets[k] + offsets[k - 1]))
        weights.append(abs(charge))
    if len(delays) < 2:
        raise MeasurementError(f"{len(delays)} offset steps of {least_change * 1e12:.0f} ps or more, two needed")
    return float(np.average(delays, weights=weights))


def sweep_charge_delay(vectors, vdd):
    """charge_delay of a pulse-sweep run that saved v(fref), v(fdiv) and the pump current i(vcharge)."""
    for name in ("time", "v(fref)", "v(fdiv)", "i(vcharge)"):
        if name not in vectors:
            raise MeasurementError(f"the pulse sweep holds no {name}")
    time = np.real(vectors["time"])
    ref, div = (crossings(time, np.real(vectors[name]), vdd / 2) for name in ("v(fref)", "v(fdiv)"))
    return charge_delay(time, np.real(vectors["i(vcharge)"]), ref, div)
