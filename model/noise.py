import csv
import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import analysis
from .params import ModelError, parse_noise

LOWEST_HZ = 100e3
HIGHEST_HZ = 50e6
INTEGRATION_POINTS = 4001
SOURCES = ("vco", "pump", "r1", "reference", "divider", "detector", "buffer")
REFERENCE_SIDE = ("pump", "r1", "reference", "divider", "detector")

# keys of the [noise] table, white part and flicker coefficient of each source
KEYS = {
    "vco": ("vco_white_rad2_hz", "vco_flicker_rad2_hz2"),
    "pump": ("pump_white_a2_hz", "pump_flicker_a2"),
    "r1": ("r1_white_v2_hz", "r1_flicker_v2"),
    "reference": ("refrx_white_s2_hz", "refrx_flicker_s2"),
    "divider": ("divider_white_s2_hz", "divider_flicker_s2"),
    "detector": ("detector_white_s2_hz", "detector_flicker_s2"),
    "buffer": ("buffer_white_s2_hz", "buffer_flicker_s2"),
}


def white_flicker(white, flicker, hertz):
    """X(f) = white + flicker / f."""
    return white + flicker / np.asarray(hertz, float)


def fit_white_flicker(hertz, density):
    """white and flicker (both at least 0) of X(f) = white + flicker / f fitted to a density table.

    The fit weighs every point by its own size, so the white floor and the low-frequency rise
    count alike whatever their ratio.
    """
    hertz, density = np.asarray(hertz, float), np.asarray(density, float)
    if hertz.ndim != 1 or hertz.shape != density.shape or hertz.size < 3:
        raise ModelError("a noise table needs three or more frequencies, each with one density")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(density))):
        raise ModelError("a noise table holds a non-finite value")
    if hertz[0] <= 0 or np.any(np.diff(hertz) <= 0):
        raise ModelError("a noise table's frequencies must be positive and rise")
    if np.any(density <= 0):
        raise ModelError("a noise table holds a density that is not positive")
    design = np.column_stack([1 / density, 1 / (hertz * density)])
    (white, flicker), _ = nnls(design, np.ones_like(hertz))
    if white <= 0 and flicker <= 0:
        raise ModelError("a noise table fits neither a white nor a flicker part")
    return float(white), float(flicker)


def edge_phase(edge_density, carrier):
    """Sphi = (2 pi f0)^2 St: an edge-time PSD (s^2/Hz) as phase (rad^2/Hz) at carrier f0."""
    return (2 * np.pi * carrier) ** 2 * np.asarray(edge_density, float)


def pump_phase(current_density, icp):
    """Sphi_in = Si (2 pi / Icp)^2: a noise current into vctrl as detector-input phase (rad^2/Hz).

    The pump delivers Icp / (2 pi) on average for every radian of detector-input phase, so a
    noise current i stands for a phase error of 2 pi i / Icp.
    """
    return np.asarray(current_density, float) * (2 * np.pi / icp) ** 2


def resistor_current(voltage_density, r1, c1, hertz):
    """Si = Sv |s C1 / (1 + s R1 C1)|^2: R1's series noise voltage as a current into vctrl.

    This is the current that the voltage drives through R1 and C1 into vctrl held still, so it
    acts on the loop exactly as a pump current of that density does.
    """
    s = 2j * np.pi * np.asarray(hertz, float)
    return np.asarray(voltage_density, float) * np.abs(s * c1 / (1 + s * r1 * c1)) ** 2


def free_running(white, flicker, hertz):
    """Sphi of the free-running ring: white / f^2 + flicker / f^3 (rad^2/Hz)."""
    hertz = np.asarray(hertz, float)
    return white / hertz ** 2 + flicker / hertz ** 3


def reference_transfer(gain, modulus):
    """|N H|^2 with H = G / (1 + G): detector-input phase to output phase."""
    gain = np.asarray(gain, complex)
    return np.abs(modulus * gain / (1 + gain)) ** 2


def oscillator_transfer(gain):
    """|1 - H|^2 = |1 / (1 + G)|^2: free-running ring phase to output phase."""
    return np.abs(1 / (1 + np.asarray(gain, complex))) ** 2


def loop_gain(params, band, trim, modulus, hertz):
    """G(j 2 pi f) of the model at the band's lock point, sampling delay included."""
    kvco = analysis.kvco_at_lock(params, band, modulus)
    return analysis.open_loop(params, params.icp(trim), kvco, modulus, hertz)


def output_spectra(gain, modulus, reference_hz, icp, r1, c1, noise, hertz):
    """Sphi_out(f) by source (rad^2/Hz) at the output, N x fref.

    Reference-side sources are taken to detector-input phase and pass N H, the ring passes
    1 - H, and the buffer's edge adds at the output unshaped.
    """
    noise = parse_noise(noise)
    hertz = np.asarray(hertz, float)
    part = {name: white_flicker(noise[white], noise[flicker], hertz) for name, (white, flicker) in KEYS.items()}

    inputs = {
        "pump": pump_phase(part["pump"], icp),
        "r1": pump_phase(resistor_current(part["r1"], r1, c1, hertz), icp),
        "reference": edge_phase(part["reference"], reference_hz),
        "divider": edge_phase(part["divider"], reference_hz),
        "detector": edge_phase(part["detector"], reference_hz),
    }
    shaping = reference_transfer(gain, modulus)
    spectra = {name: shaping * inputs[name] for name in REFERENCE_SIDE}
    spectra["vco"] = oscillator_transfer(gain) * free_running(noise[KEYS["vco"][0]], noise[KEYS["vco"][1]], hertz)
    spectra["buffer"] = edge_phase(part["buffer"], modulus * reference_hz)
    return {name: spectra[name] for name in SOURCES}


def phase_spectra(params, band, trim, modulus, noise, hertz):
    """Sphi_out(f) by source at the calibrated band and trim of one rate."""
    gain = loop_gain(params, band, trim, modulus, hertz)
    return output_spectra(gain, modulus, params.ref_frequency, params.icp(trim), params.r1, params.c1, noise, hertz)


def integration_grid(low=LOWEST_HZ, high=HIGHEST_HZ, points=INTEGRATION_POINTS):
    return np.geomspace(low, high, points)


def rms_jitter(hertz, spectrum, carrier, low=LOWEST_HZ, high=HIGHEST_HZ):
    """sqrt(integral of Sphi df from low to high) / (2 pi f0), in seconds.

    The spectrum is integrated by the trapezoid rule on its own grid, which must span the band.
    """
    hertz, spectrum = np.asarray(hertz, float), np.asarray(spectrum, float)
    if hertz.shape != spectrum.shape or hertz.size < 2 or np.any(np.diff(hertz) <= 0):
        raise ModelError("a spectrum needs a rising frequency grid of its own length")
    if hertz[0] > low * (1 + 1e-9) or hertz[-1] < high * (1 - 1e-9):
        raise ModelError(f"the grid {hertz[0]:.3g} to {hertz[-1]:.3g} Hz does not span {low:.3g} to {high:.3g} Hz")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ModelError("a phase spectrum holds a negative or non-finite value")
    inside = (hertz >= low * (1 - 1e-9)) & (hertz <= high * (1 + 1e-9))
    area = np.trapezoid(spectrum[inside], hertz[inside])
    return math.sqrt(area) / (2 * np.pi * carrier)


def jitter_by_source(spectra, hertz, carrier, low=LOWEST_HZ, high=HIGHEST_HZ):
    """rms jitter (s) of every source and of their sum, the sources taken as independent."""
    figures = {name: rms_jitter(hertz, spectrum, carrier, low, high) for name, spectrum in spectra.items()}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures


def write_table(path, hertz, spectra, comment):
    """Sphi_out by source and in total (rad^2/Hz), one row a frequency, after a comment line."""
    names = list(spectra)
    total = sum(spectra[name] for name in names)
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + names + ["total"])
        for index, frequency in enumerate(hertz):
            writer.writerow([f"{frequency:.6e}"] + [f"{spectra[name][index]:.6e}" for name in names]
                            + [f"{total[index]:.6e}"])


def read_table(path):
    """The comment line, the frequency grid and Sphi by column of a table from write_table."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ModelError(f"{path} lacks its comment line, header or rows")
    rows = list(csv.reader(lines[1:]))
    header = rows[0]
    if header[0] != "frequency_hz" or "total" not in header or len(set(header)) != len(header):
        raise ModelError(f"{path}: the header must start with frequency_hz and hold a total column")
    values = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(header):
            raise ModelError(f"{path} line {number}: {len(row)} fields, {len(header)} expected")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ModelError(f"{path} line {number}: a field is not a number") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise ModelError(f"{path} holds a negative or non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ModelError(f"{path}: frequencies must be positive and rise")
    columns = {name: table[:, index] for index, name in enumerate(header[1:], start=1)}
    return lines[0][1:].strip(), table[:, 0], columns
