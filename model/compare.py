import copy

import numpy as np

from .loop import BASE_MODULUS, Loop, detector_offsets, settled_loop
from .params import ModelError

STEP = 100e-12
CYCLES = 150
SETTLE_CYCLES = 200
BEFORE_CYCLES = 20
SETTLED_WANDER = 1e-12
# cycles after a start, past the fast part of the settling, where the slow part is fitted out
QUIET_CYCLES = (40, 100)
QUIET_PROBE = 1e-3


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


def started_offsets(params, band, trim, modulus, vctrl, vzero, offset, cycles):
    """Detector-input offsets of a loop started with vctrl and the filter's zero node at their own voltages.

    fref is placed so that the first offset (fdiv minus fref) is offset.
    """
    period = params.ref_period
    loop = Loop(params, vctrl)
    loop.vzero = float(vzero)
    loop.apply(en=1, hold=0, preset=None, band=band, trim=trim, n_sel=modulus - BASE_MODULUS)
    loop._modulus = modulus

    # the first fdiv edge comes out before the detector can act on it
    first = copy.deepcopy(loop).run_until(2 * modulus / loop.frequency_hz())[0]
    edges = first - offset + period * np.arange(cycles)
    divs = loop.run_until(edges[-1] + period / 2, edges)
    return detector_offsets(edges, divs, period)


def quiet_start(params, band, trim, modulus, vctrl, phase_error, cycles=QUIET_CYCLES):
    """Zero-node voltage and settled offset for a start at vctrl with its offset phase_error from the settled one.

    A start with both filter nodes at the lock point settles in a fast part near the loop bandwidth
    and a slow one near the filter's zero, which takes most of the time. The offset some cycles in
    is linear in the zero node's start, so two runs find the start with no slow part.
    """
    if not abs(phase_error) < params.ref_period / 4:
        raise ModelError(f"phase_error must lie within a quarter of the reference period, not {phase_error!r}")
    settled = started_offsets(params, band, trim, modulus, vctrl, vctrl, params.zero_offset, 3 * cycles[1])
    tail = settled[-BEFORE_CYCLES:]
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > SETTLED_WANDER:
        raise ModelError("the loop has not settled at its lock point")
    settled = float(np.mean(tail))

    def miss(vzero):
        offsets = started_offsets(params, band, trim, modulus, vctrl, vzero, settled + phase_error, cycles[1])
        if not np.all(np.isfinite(offsets)):
            raise ModelError("a start slipped a cycle")
        return offsets[cycles[0]:] - settled

    # least squares over the window, since a single cycle can sit on a ring of the fast part
    low = miss(vctrl)
    slope = (miss(vctrl + QUIET_PROBE) - low) / QUIET_PROBE
    if not np.any(slope):
        raise ModelError("the zero node does not move the offset")
    return vctrl - float(np.dot(low, slope) / np.dot(slope, slope)), settled
