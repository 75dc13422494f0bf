import numpy as np

from hebe.measure import MeasurementError, integral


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
