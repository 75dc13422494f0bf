import copy
import math
import tomllib
from pathlib import Path

import numpy as np

import model.calibration as calibration
from model import load_params
from model.params import parse_params

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold")
SYNTHETIC = ROOT / "tests" / "cases" / "logic_params.toml"
RATES = (0, 1, 2, 3)


def corner_files():
    """Parameter files of the corners that exist, then the synthetic loop."""
    found = {corner: ROOT / "model" / "params" / f"{corner}.toml" for corner in CORNERS}
    found = {corner: path for corner, path in found.items() if path.exists()}
    found["synthetic"] = SYNTHETIC
    return found


def load(name):
    return load_params(corner_files()[name])


def variant(shape=None, scale=1.0, points=None):
    """The synthetic loop with every band scaled, or retuned as centre x shape(vctrl - vc_mid)."""
    tables = tomllib.loads(SYNTHETIC.read_text())
    tables = copy.deepcopy(tables)
    mid = tables["ladder"]["vc_mid"]
    for band, table in tables["oscillator"].items():
        volts = np.array(table["vctrl_v"])
        hertz = np.array(table["frequency_hz"])
        if shape is not None:
            centre = float(np.interp(mid, volts, hertz))
            if points:
                volts = np.linspace(volts[0], volts[-1], points)
            hertz = centre * shape(volts - mid)
        table["vctrl_v"] = [float(v) for v in volts]
        table["frequency_hz"] = [float(h) * scale for h in hertz]
    return parse_params(tables)


def outcomes(params, modulus):
    """The model's calibration for one rate, and every (band, trim, failed) it can give when each count
    reads its exact value rounded either way, as a window of the logic does depending on its phase."""
    nominal = calibration.calibrate(params, modulus, calibration.K0)
    results = set()
    stack = [()]
    while stack:
        prefix = stack.pop()
        taken = []

        def count(band, tap, cycles):
            hertz = float(params.bands[band].frequency(params.ladder[tap]))
            exact = hertz * cycles / (params.ref_frequency * modulus)
            low = math.floor(exact + 1e-9)
            options = [low] if exact - low < 1e-9 else [low, low + 1]
            index = len(taken)
            pick = prefix[index] if index < len(prefix) else 0
            if index >= len(prefix) and len(options) == 2:
                stack.append(tuple(taken) + (1,))
            taken.append(pick)
            return options[pick]

        result = calibration.calibrate_counts(count, modulus, calibration.K0)
        results.add((result.band, result.trim, result.failed))
    return (nominal.band, nominal.trim, nominal.failed), results
