import numpy as np
from scipy.optimize import brentq

from .params import ModelError

LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9
GRID = 2000
RELOAD_CYCLES = 1
LOCK_CYCLES = 300
RELOCK_SPAN = 12e-6
RELOCK_TOLERANCE = 20e-12
SETTLED_CYCLES = 20


def lock_control(params, band, modulus):
    return params.bands[band].control_for(modulus * params.ref_frequency)


def kvco_at_lock(params, band, modulus):
    """Local oscillator gain in Hz/V where the band runs at N x fref."""
    return float(params.bands[band].slope(lock_control(params, band, modulus)))


def open_loop(params, icp, kvco, modulus, hertz):
    """G(j 2 pi f): pump, filter, oscillator, 1/N, the sampling delay and the pump's charge delay."""
    s = 2j * np.pi * np.asarray(hertz, float)
    total = params.c1 + params.c2
    pole = params.r1 * params.c1 * params.c2 / total
    impedance = (1 + s * params.r1 * params.c1) / (s * total * (1 + s * pole))
    return icp * impedance * kvco / (modulus * s) * np.exp(-s * (params.sampling_delay + params.pump_delay))


def _gain(params, icp, kvco, modulus):
    return lambda hertz: open_loop(params, icp, kvco, modulus, hertz)


def closed_loop_bandwidth(gain):
    """Highest frequency at which |G / (1 + G)| is still 1/sqrt(2)."""
    def excess(log_hz):
        g = gain(10.0 ** log_hz)
        return abs(g / (1 + g)) - 1 / np.sqrt(2)

    grid = np.linspace(np.log10(LOWEST_HZ), np.log10(HIGHEST_HZ), GRID)
    values = np.array([excess(x) for x in grid])
    above = np.nonzero(values >= 0)[0]
    if not above.size or above[-1] == grid.size - 1:
        raise ModelError("closed-loop response has no -3 dB point between 1 kHz and 1 GHz")
    index = above[-1]
    return 10.0 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-9)


def crossover(gain):
    def excess(log_hz):
        return np.log(abs(gain(10.0 ** log_hz)))

    low, high = np.log10(LOWEST_HZ), np.log10(HIGHEST_HZ)
    if excess(low) < 0 or excess(high) > 0:
        raise ModelError("open-loop gain does not cross unity between 1 kHz and 1 GHz")
    return 10.0 ** brentq(excess, low, high, xtol=1e-9)


def phase_margin(params, hertz):
    """180 degrees plus the open-loop phase, the sampling and pump delays included."""
    omega = 2 * np.pi * hertz
    pole = params.r1 * params.c1 * params.c2 / (params.c1 + params.c2)
    delay = params.sampling_delay + params.pump_delay
    phase = -np.pi + np.arctan(omega * params.r1 * params.c1) - np.arctan(omega * pole) - omega * delay
    return float(np.degrees(np.pi + phase))


def loop_figures(params, band, trim, modulus):
    """Bandwidth (Hz), phase margin (degrees), crossover (Hz) and Kvco (Hz/V) at the rate's lock point."""
    kvco = kvco_at_lock(params, band, modulus)
    gain = _gain(params, params.icp(trim), kvco, modulus)
    cross = crossover(gain)
    return {"bandwidth_hz": closed_loop_bandwidth(gain), "phase_margin_deg": phase_margin(params, cross),
            "crossover_hz": cross, "kvco_hz_per_v": kvco}


def units_for_bandwidth(params, band, modulus, bandwidth_hz):
    """trim + 1, unrounded, that gives the closed-loop bandwidth at this rate's lock point."""
    kvco = kvco_at_lock(params, band, modulus)
    unit = params.icp(0)

    def excess(log_units):
        return closed_loop_bandwidth(_gain(params, unit * 10.0 ** log_units, kvco, modulus)) - bandwidth_hz

    return 10.0 ** brentq(excess, -2.0, 3.0, xtol=1e-9)


def relock(params, calibrations, start=5, end=8, reload_cycles=RELOAD_CYCLES, preset_cycles=None,
           span=RELOCK_SPAN, tolerance=RELOCK_TOLERANCE):
    """Time from a rate write to the last detector offset outside tolerance of the final offset.

    The loop is locked at the start rate. Hold is asserted on the fref edge of the write, the stored
    codes of the end rate and the preset to vc_mid follow reload_cycles later, and hold is
    released after the preset wait, as the logic does.
    """
    from .calibration import PRESET_CYCLES
    from .loop import BASE_MODULUS, detector_offsets, settled_loop

    preset_cycles = PRESET_CYCLES if preset_cycles is None else preset_cycles
    first, second = calibrations[start], calibrations[end]
    for result in (first, second):
        if result.failed:
            raise ModelError(f"N = {result.modulus} failed calibration, so the relock cannot be run")
    period = params.ref_period
    loop, write = settled_loop(params, first.band, first.trim, start, cycles=LOCK_CYCLES)

    edges = write + period * np.arange(int(round(span / period)))
    load = reload_cycles
    release = load + preset_cycles
    loop.run_until(edges[0], edges[:1])
    loop.apply(hold=1)
    loop.run_until(edges[load], edges[1:load + 1])
    loop.apply(preset="mid", band=second.band, trim=second.trim, n_sel=end - BASE_MODULUS)
    loop.run_until(edges[release], edges[load + 1:release + 1])
    loop.apply(hold=0, preset=None)
    divs = loop.run_until(edges[-1] + period / 2, edges[release + 1:])

    offsets = detector_offsets(edges[release + 1:], divs, period)
    final = np.mean(offsets[-SETTLED_CYCLES:])
    if not np.all(np.isfinite(offsets[-SETTLED_CYCLES:])) or np.ptp(offsets[-SETTLED_CYCLES:]) > tolerance:
        return span, final
    outside = np.nonzero(~(np.abs(offsets - final) <= tolerance))[0]
    settled = edges[release + outside[-1] + 2] if outside.size else edges[release + 1]
    return settled - write, final
