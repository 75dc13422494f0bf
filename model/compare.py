import numpy as np

from .loop import detector_offsets, settled_loop
from .params import ModelError

STEP = 100e-12
CYCLES = 150
SETTLE_CYCLES = 200
BEFORE_CYCLES = 20
SETTLED_WANDER = 1e-12


def step_response(params, band, trim, modulus, step=STEP, cycles=CYCLES, vctrl=None, settle_cycles=SETTLE_CYCLES):
    """Detector-input offset (fdiv minus fref) in the reference cycles after fref is delayed by step.

    The loop starts settled at vctrl (the band's lock point when None). Each value is taken from
    the mean offset of the last BEFORE_CYCLES cycles before the step, so the first one lies near
    -step.
    """
    period = params.ref_period
    loop, start = settled_loop(params, band, trim, modulus, vctrl, settle_cycles)

    # run half a period on, since an fdiv that lags fref comes after the last fref edge
    before = start + period * np.arange(BEFORE_CYCLES)
    divs = loop.run_until(before[-1] + period / 2, before)
    settled = detector_offsets(before, divs, period)
    if not np.all(np.isfinite(settled)) or np.ptp(settled) > SETTLED_WANDER:
        raise ModelError("the loop has not settled before the step")

    after = before[-1] + period * np.arange(1, cycles + 1) + step
    tail = after[-1] + period / 2
    divs = loop.run_until(tail, after)
    offsets = detector_offsets(after, divs, period)
    return offsets - np.mean(settled)


def error_pct(transistor_offsets, model_offsets, step):
    """Largest difference between two step responses, as a share of the step, in percent.

    Both are detector-input offsets over the same reference cycles after the step, each taken
    from its own settled offset before the step.
    """
    transistor = np.asarray(transistor_offsets, float)
    model = np.asarray(model_offsets, float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < 2:
        raise ModelError("the step responses must be equal one-dimensional arrays of two cycles or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ModelError("a step response holds a cycle with no offset")
    if not np.isfinite(step) or step == 0:
        raise ModelError(f"step must be a finite non-zero time, not {step!r}")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)
