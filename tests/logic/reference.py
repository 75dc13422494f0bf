import copy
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


def settling_files():
    """Parameter files of the corners that exist, and the generated ones of other temperature ends."""
    found = {corner: path for corner, path in corner_files().items() if corner != "synthetic"}
    for path in sorted((ROOT / "tests" / "cases").glob("params_*.toml")):
        found[path.stem.removeprefix("params_")] = path
    return found


def load(name):
    files = {**corner_files(), **settling_files()}
    return load_params(files[name])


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
    """The model's calibration for one rate, and every (band, trim, failed) the logic can store."""
    nominal = calibration.calibrate(params, modulus, calibration.K0)
    found = calibration.outcomes(params, modulus, calibration.K0)
    return calibration.code(nominal), {calibration.code(result) for result in found}
