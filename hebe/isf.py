import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FLICKER_PART = "1overf"


class IsfError(ValueError):
    pass


def _finite(name, values, positive=False):
    values = np.asarray(values, float)
    if values.size == 0:
        raise IsfError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds a non-finite value")
    if positive and np.any(values <= 0):
        raise IsfError(f"{name} must be positive")
    return values


# impulse sensitivity from kicks

def crossing_residuals(crossings, period):
    """Each crossing's time less a clock of the given period, the clock started on the first crossing.

    crossings are of one kind (every rising edge, say), one a period apart when undisturbed.
    """
    crossings = _finite("crossings", crossings)
    if crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise IsfError("crossings must be two or more rising times")
    period = float(_finite("period", [period], positive=True)[0])
    count = np.rint((crossings - crossings[0]) / period)
    if np.any(np.diff(count) != 1):
        raise IsfError("crossings skip or repeat a cycle")
    return crossings - crossings[0] - count * period


def kick_shifts(crossings, period, kicks, settle, window, margin=0.0):
    """Time shift of the crossings across each kick: mean residual after it less mean residual before.

    The window before a kick ends margin seconds ahead of it, and the one after starts settle
    seconds on, so the recovery of the amplitude is left out.
    """
    crossings = _finite("crossings", crossings)
    kicks = _finite("kick times", kicks)
    residual = crossing_residuals(crossings, period)
    shifts = []
    for kick in kicks:
        before = residual[(crossings < kick - margin) & (crossings >= kick - margin - window)]
        after = residual[(crossings >= kick + settle) & (crossings < kick + settle + window)]
        if before.size < 1 or after.size < 1:
            raise IsfError(f"the kick at {kick:.4e} s has no crossings to read on one side")
        shifts.append(after.mean() - before.mean())
    return np.array(shifts)


def kick_phases(kicks, crossings, period):
    """Phase in cycles (0 to 1) of each kick after the last crossing before it."""
    kicks, crossings = _finite("kick times", kicks), _finite("crossings", crossings)
    index = np.searchsorted(crossings, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= crossings.size):
        raise IsfError("a kick lies outside the crossings")
    return np.clip((kicks - crossings[index]) / period, 0.0, np.nextafter(1.0, 0.0))


def sensitivity(shifts, period, charge):
    """Phase change per charge (rad/C): an early crossing is a phase advance."""
    shifts = _finite("shifts", shifts)
    period = float(_finite("period", [period], positive=True)[0])
    charge = float(_finite("charge", [charge])[0])
    if charge == 0:
        raise IsfError("kick charge is zero")
    return -2 * math.pi * shifts / period / charge


def _periodic(phases, values):
    phases, values = _finite("phases", phases), _finite("values", values)
    if phases.shape != values.shape or phases.size < 4:
        raise IsfError("a periodic table needs four or more phases with one value each")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise IsfError("phases are fractions of a cycle, from 0 to below 1")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise IsfError("two points share a phase")
    return phases, values


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at the given phases (trapezoids, wrapped)."""
    phases, values = _periodic(phases, values)
    closed_phase = np.append(phases, phases[0] + 1)
    closed_value = np.append(values, values[0])
    return float(np.sum(np.diff(closed_phase) * (closed_value[1:] + closed_value[:-1]) / 2))


def resample(phases, values, at):
    """A periodic table read at other phases, linear between its points."""
    phases, values = _periodic(phases, values)
    return np.interp(np.asarray(at, float), phases, values, period=1.0)


def gamma_figures(phases, gamma):
    """Gamma_rms and Gamma_dc of an impulse sensitivity function sampled over one cycle."""
    gamma = _finite("gamma", gamma)
    return math.sqrt(cycle_mean(phases, gamma ** 2)), cycle_mean(phases, gamma)


def charge_swing(volts, farads):
    """Charge swing of a node from its capacitance at points of the cycle: the integral of C dv
    over the voltage range, with C the mean at each voltage of the points sorted by voltage."""
    volts, farads = _finite("node voltages", volts), _finite("node capacitances", farads, positive=True)
    if volts.shape != farads.shape or volts.size < 4:
        raise IsfError("a charge swing needs four or more points")
    order = np.argsort(volts)
    volts, farads = volts[order], farads[order]
    if volts[-1] - volts[0] <= 0:
        raise IsfError("the node does not swing")
    return float(np.sum(np.diff(volts) * (farads[1:] + farads[:-1]) / 2))


# noise tables

@dataclass
class NoiseTable:
    frequency: np.ndarray
    thermal: dict
    flicker: dict

    def devices(self):
        return sorted(self.thermal)

    def total(self):
        return sum(self.thermal.values()) + sum(self.flicker.values())


def noise_table(vectors, tolerance=0.02):
    """Per-device thermal and flicker PSD (squared units per Hz) from ngspice's noise spectra.

    vectors holds the noise1 plot: frequency, onoise_spectrum and one density (units per root Hz)
    for every device and for every generator inside it. A device's generators named 1overf are
    its flicker part and the rest its thermal part; a device with no generators is thermal.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise IsfError("the noise table has no frequency or onoise_spectrum")
    frequency = np.real(_finite("frequency", np.real(vectors["frequency"]), positive=True))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise IsfError("noise frequencies must rise, three or more")
    spectra = {}
    for name, values in vectors.items():
        if name.startswith("onoise.") and name != "onoise_spectrum":
            values = np.real(np.asarray(values))
            if values.shape != frequency.shape:
                raise IsfError(f"{name} has {values.size} points against {frequency.size} frequencies")
            spectra[name[len("onoise."):]] = _finite(name, values) ** 2
    if not spectra:
        raise IsfError("the noise table names no device")

    # a name with any other name below it is a device whose generators are listed too
    parents = set()
    for name in spectra:
        words = name.split(".")
        parents.update(prefix for prefix in (".".join(words[:k]) for k in range(1, len(words))) if prefix in spectra)
    thermal, flicker = {}, {}
    for name in spectra:
        parent = name.rsplit(".", 1)[0]
        if name in parents:
            thermal.setdefault(name, np.zeros_like(frequency))
            flicker.setdefault(name, np.zeros_like(frequency))
        elif parent in parents:
            part = name.rsplit(".", 1)[1]
            target = flicker if part == FLICKER_PART else thermal
            target[parent] = target.get(parent, np.zeros_like(frequency)) + spectra[name]
        else:
            thermal[name] = spectra[name]
            flicker[name] = np.zeros_like(frequency)

    for name in parents:
        parts = thermal[name] + flicker[name]
        if not np.allclose(parts, spectra[name], rtol=tolerance, atol=1e-40):
            raise IsfError(f"the generators of {name} do not add up to its total")
    table = NoiseTable(frequency, thermal, flicker)
    total = _finite("onoise_spectrum", np.real(vectors["onoise_spectrum"])) ** 2
    if not np.allclose(table.total(), total, rtol=tolerance, atol=1e-40):
        raise IsfError("the devices' noise does not add up to onoise_spectrum")
    return table


def _band(frequency, psd, band):
    frequency, psd = _finite("frequency", frequency, positive=True), _finite("psd", psd)
    if frequency.shape != psd.shape:
        raise IsfError("frequency and psd differ in length")
    if np.any(psd < 0):
        raise IsfError("a PSD is negative")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise IsfError(f"fewer than two noise points in {band[0]:g} to {band[1]:g} Hz")
    return frequency[inside], psd[inside]


def white_level(frequency, psd, band):
    """Mean of a flat PSD over a band."""
    _, psd = _band(frequency, psd, band)
    return float(psd.mean())


def flicker_coefficient(frequency, psd, band):
    """F of psd = F / f, fitted on log scales over a band (geometric mean of psd x f)."""
    frequency, psd = _band(frequency, psd, band)
    if np.all(psd == 0):
        return 0.0
    if np.any(psd <= 0):
        raise IsfError("a flicker PSD reaches zero inside its band")
    return float(np.exp(np.mean(np.log(psd * frequency))))


def fit_white_flicker(frequency, psd, band):
    """White W and flicker F of psd = W + F / f, least squares on the relative error."""
    frequency, psd = _band(frequency, psd, band)
    if np.any(psd <= 0):
        raise IsfError("a PSD to fit must be positive")
    rows = np.column_stack([1 / psd, 1 / (frequency * psd)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)
    if white < 0 or flicker < 0:
        raise IsfError(f"the fit gives a negative part (white {white:.3e}, flicker {flicker:.3e})")
    return float(white), float(flicker)


# phase noise of the free-running ring

def white_phase_coefficient(phases, sensitivity_rad_c, noise_phases, white_psd):
    """Sphi(f) f^2 in rad^2 Hz of one node: the cycle mean of (dphi/dq)^2 S_i over (2 pi)^2.

    The node's white current PSD at its bias points is read at the kick phases.
    """
    sensitivity_rad_c = _finite("sensitivity", sensitivity_rad_c)
    white_psd = _finite("white PSD", white_psd)
    if np.any(white_psd < 0):
        raise IsfError("a white PSD is negative")
    weight = resample(noise_phases, white_psd, phases)
    return cycle_mean(phases, sensitivity_rad_c ** 2 * weight) / (2 * math.pi) ** 2


def flicker_phase_coefficient(phases, sensitivity_rad_c, noise_phases, flicker_by_device):
    """Sphi(f) f^3 in rad^2 Hz^2 of one node.

    Each device's flicker current is one slow noise whose size follows its bias over the cycle,
    so its share is the square of the cycle mean of dphi/dq x sqrt(F). Devices are independent
    and add in power.
    """
    sensitivity_rad_c = _finite("sensitivity", sensitivity_rad_c)
    total = 0.0
    for name, coefficient in flicker_by_device.items():
        coefficient = _finite(f"flicker of {name}", coefficient)
        if np.any(coefficient < 0):
            raise IsfError(f"flicker of {name} is negative")
        amplitude = resample(noise_phases, np.sqrt(coefficient), phases)
        total += cycle_mean(phases, sensitivity_rad_c * amplitude) ** 2
    return total / (2 * math.pi) ** 2


def effective_gamma(phases, gamma, noise_phases, white_psd):
    """Gamma_rms and Gamma_dc of Gamma x alpha, alpha the noise amplitude over its peak."""
    white_psd = _finite("white PSD", white_psd)
    if np.any(white_psd < 0) or white_psd.max() <= 0:
        raise IsfError("the white PSD must be positive somewhere and never negative")
    alpha = np.sqrt(resample(noise_phases, white_psd / white_psd.max(), phases))
    return gamma_figures(phases, np.asarray(gamma, float) * alpha)


def single_sideband_dbc(white, flicker, offset):
    """L(f) = Sphi(f) / 2 in dBc/Hz, Sphi = white / f^2 + flicker / f^3."""
    white, flicker = float(white), float(flicker)
    offset = _finite("offset", offset, positive=True)
    if white < 0 or flicker < 0 or not math.isfinite(white + flicker) or white + flicker == 0:
        raise IsfError("phase-noise coefficients must be finite, not negative, not both zero")
    return 10 * np.log10((white / offset ** 2 + flicker / offset ** 3) / 2)


def flicker_corner(white, flicker):
    """Offset where the 1/f^3 part meets the 1/f^2 part."""
    if not white > 0 or flicker < 0:
        raise IsfError("the corner needs a positive white part")
    return flicker / white


def free_running_jitter(white, flicker, carrier, low, high):
    """rms jitter of Sphi = white / f^2 + flicker / f^3 integrated from low to high."""
    if not (0 < low < high) or not carrier > 0 or white < 0 or flicker < 0:
        raise IsfError("jitter needs 0 < low < high, a carrier and non-negative coefficients")
    power = white * (1 / low - 1 / high) + flicker * (1 / low ** 2 - 1 / high ** 2) / 2
    return math.sqrt(power) / (2 * math.pi * carrier)


# edges of driven stages

def edge_time_psd(white_current, flicker_current, capacitance, slew, half_swing, edge_rate):
    """White St (s^2/Hz) and flicker coefficient (s^2) of a node's edge.

    The node integrates its noise current over the window it takes to slew half the supply,
    tau = half_swing / slew, and the crossing moves by that charge over the slewing current
    C x slew. Every edge is independent for white noise, so St = 2 sigma^2 / edge_rate. A slow
    (flicker) current moves every edge alike, so St = (tau / (C slew))^2 x F / f.
    """
    for name, value in (("capacitance", capacitance), ("slew", slew), ("half swing", half_swing),
                        ("edge rate", edge_rate)):
        if not (math.isfinite(value) and value > 0):
            raise IsfError(f"{name} must be positive")
    if not (math.isfinite(white_current) and math.isfinite(flicker_current)) or white_current < 0 \
            or flicker_current < 0:
        raise IsfError("noise currents must be finite and not negative")
    window = half_swing / slew
    current = capacitance * slew
    variance = white_current * window / 2 / current ** 2
    return 2 * variance / edge_rate, flicker_current * (window / current) ** 2
