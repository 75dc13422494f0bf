import math
from dataclasses import dataclass, field

import numpy as np

from .params import BANDS, ModelError

K0 = 84
PRESET_CYCLES = 70
SEARCH_CYCLES = 64
GAIN_CYCLES = 512
GAIN_TAPS = {"below": ("ml", "mid"), "above": ("mid", "mh")}
MODULI = (5, 6, 7, 8)


@dataclass
class Calibration:
    modulus: int
    band: int = 0
    trim: int = 0
    failed: bool = False
    dcount: int = 0
    counts: dict = field(default_factory=dict)


def window_count(hertz, cycles, modulus, ref_frequency):
    """fdiv edges in a window of reference cycles at a steady oscillator frequency, window aligned to an fdiv edge."""
    return int(np.floor(hertz * cycles / (ref_frequency * modulus) + 1e-9))


def exact_count(params, band, tap, modulus, cycles):
    """fdiv periods in a window of reference cycles, vctrl held on a ladder tap, not rounded."""
    hertz = float(params.bands[band].frequency(params.ladder[tap]))
    return hertz * cycles / (params.ref_frequency * modulus)


def count(params, band, tap, modulus, cycles):
    """fdiv edges in a window of reference cycles, vctrl held on a ladder tap."""
    hertz = float(params.bands[band].frequency(params.ladder[tap]))
    return window_count(hertz, cycles, modulus, params.ref_frequency)


def readings(exact):
    """Edges a window can count with its phase: the exact value itself when whole, else either side of it."""
    low = math.floor(exact + 1e-9)
    return (low,) if exact - low < 1e-9 else (low, low + 1)


def trim_code(dcount, k0=K0):
    """trim from trim + 1 = round(K0 / dcount), halves rounded up, saturated to 1..16."""
    if dcount <= 0:
        return 15
    return int(np.clip((2 * k0 + dcount) // (2 * dcount), 1, 16)) - 1


def search_counts(counter, record=None):
    """Successive approximation at vc_mid, then the code above it where it reaches the target at vc_ml.

    The code above puts the loop between vc_ml and vc_mid, below the flat top of the tuning curve.
    counter(band, tap, cycles) gives the fdiv edges of one window.
    """
    record = {} if record is None else record

    def window(band, tap):
        record[band, tap] = counter(band, tap, SEARCH_CYCLES)
        return record[band, tap]

    code = 0
    for bit in (8, 4, 2, 1):
        if window(code | bit, "mid") <= SEARCH_CYCLES:
            code |= bit
    record["searched"] = code
    if code + 1 < BANDS and window(code + 1, "ml") <= SEARCH_CYCLES:
        return code + 1, code
    return code, code + 1 if code + 1 < BANDS else None


def band_search(params, modulus, record=None):
    return search_counts(lambda band, tap, cycles: count(params, band, tap, modulus, cycles), record)


def choose_band(counter, record=None):
    """The searched band, or the other one, whose vc_lo and vc_hi windows bracket the target count.

    Gives the chosen band, None where neither brackets, and the band that the search kept.
    """
    record = {} if record is None else record
    kept, other = search_counts(counter, record)

    def brackets(band):
        low = counter(band, "lo", SEARCH_CYCLES)
        high = counter(band, "hi", SEARCH_CYCLES)
        record[band, "lo"], record[band, "hi"] = low, high
        return low <= SEARCH_CYCLES <= high

    return next((band for band in (kept, other) if band is not None and brackets(band)), None), kept


def gain_taps(middle):
    """Taps of the gain count, on the side of vc_mid where the chosen band will lock.

    middle is the chosen band's own count at vc_mid over the gain window. Above the window's length
    the band runs faster than the target there, so it locks below vc_mid, otherwise at or above it.
    """
    return GAIN_TAPS["below"] if middle > GAIN_CYCLES else GAIN_TAPS["above"]


def calibrate_counts(counter, modulus, k0=K0):
    """Band and trim for one rate from the windows counter(band, tap, cycles) gives, as the logic finds them."""
    result = Calibration(modulus)
    chosen, kept = choose_band(counter, result.counts)
    if chosen is None:
        result.band, result.failed = kept, True
        return result

    # the vc_mid window comes first, since its count picks the side of the second
    middle = counter(chosen, "mid", GAIN_CYCLES)
    low_tap, high_tap = gain_taps(middle)
    if low_tap == "mid":
        low, high = middle, counter(chosen, high_tap, GAIN_CYCLES)
    else:
        low, high = counter(chosen, low_tap, GAIN_CYCLES), middle
    result.counts[chosen, "gain_low"], result.counts[chosen, "gain_high"] = low, high
    result.band, result.dcount = chosen, high - low
    result.trim = trim_code(result.dcount, k0)
    return result


def calibrate(params, modulus, k0=K0):
    """Band and trim for one rate, as the calibration logic finds them."""
    return calibrate_counts(lambda band, tap, cycles: count(params, band, tap, modulus, cycles), modulus, k0)


def outcomes_counts(exact, modulus, k0=K0):
    """Every calibration the logic can store, each window reading its exact count exact(band, tap, cycles)
    rounded down or up, one entry a (band, trim, failed) code in order of that code.

    The first reading of every window is the rounded-down one, so the nominal calibration is among them.
    """
    found = {}
    pending = [()]
    while pending:
        prefix = pending.pop()
        taken = []

        def counter(band, tap, cycles):
            options = readings(exact(band, tap, cycles))
            index = len(taken)
            if index < len(prefix):
                pick = prefix[index]
            else:
                pick = 0
                if len(options) == 2:
                    pending.append(tuple(taken) + (1,))
            taken.append(pick)
            return options[pick]

        result = calibrate_counts(counter, modulus, k0)
        found.setdefault(code(result), result)
    return [found[key] for key in sorted(found)]


def outcomes(params, modulus, k0=K0):
    return outcomes_counts(lambda band, tap, cycles: exact_count(params, band, tap, modulus, cycles), modulus, k0)


def code(result):
    return result.band, result.trim, result.failed


def calibrate_all(params, k0=K0):
    return {modulus: calibrate(params, modulus, k0) for modulus in MODULI}


def gain_constant(params, modulus=8, bandwidth_hz=3.2e6):
    """K0 that puts the closed-loop bandwidth at bandwidth_hz for this rate, before rounding the trim."""
    from . import analysis

    result = calibrate(params, modulus)
    if result.failed:
        raise ModelError(f"N = {modulus} fails calibration, so K0 cannot be set from it")
    units = analysis.units_for_bandwidth(params, result.band, modulus, bandwidth_hz)
    return units * result.dcount
