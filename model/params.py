import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 16
TAPS = ("lo", "ml", "mid", "mh", "hi")
WINDOW_MARGIN = 0.05
LEAST_POINTS = 7

SCALARS = {
    "supply": ("vdda_v",),
    "reference": ("frequency_hz",),
    "pump": ("unit_up_a", "unit_dn_a", "idle_a", "zero_offset_s", "pulse_gain"),
    "detector": ("reset_s", "offset_s"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "preset_tau_s"),
    "ladder": tuple(f"vc_{tap}" for tap in TAPS),
    "divider": ("delay_s",),
    "loop": ("sampling_delay_s",),
}
POSITIVE = {"supply.vdda_v", "reference.frequency_hz", "pump.unit_up_a", "pump.unit_dn_a", "pump.pulse_gain",
            "filter.r1_ohm", "filter.c1_f", "filter.c2_f", "filter.preset_tau_s"}
# vctrl window monitor trips as fractions of vdda, used where a file has no [monitor] table; the
# asserting trips of pll_vmon lie at 0.3098 to 0.3117 and 0.6304 to 0.6317 of vdda over the corners
MONITOR_DEFAULT = (0.311, 0.631)

NOT_NEGATIVE = {"detector.reset_s", "divider.delay_s", "loop.sampling_delay_s"}

# optional table, white part and flicker coefficient of each noise source
NOISE = ("vco_white_rad2_hz", "vco_flicker_rad2_hz2", "pump_white_a2_hz", "pump_flicker_a2",
         "r1_white_v2_hz", "r1_flicker_v2", "refrx_white_s2_hz", "refrx_flicker_s2",
         "divider_white_s2_hz", "divider_flicker_s2", "detector_white_s2_hz", "detector_flicker_s2",
         "buffer_white_s2_hz", "buffer_flicker_s2")


class ModelError(ValueError):
    pass


class Tuning:
    """Frequency of one band against vctrl, monotonic between the measured points."""

    def __init__(self, volts, hertz, name="curve"):
        volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
        if volts.size < 2 or volts.shape != hertz.shape:
            raise ModelError(f"{name}: vctrl_v and frequency_hz must be lists of equal length, two or more")
        if np.any(np.diff(volts) <= 0):
            raise ModelError(f"{name}.vctrl_v must rise strictly")
        if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
            raise ModelError(f"{name}.frequency_hz is not positive and monotonic")
        self.volts, self.hertz = volts, hertz
        self._curve = PchipInterpolator(volts, hertz, extrapolate=False)
        self._slope = self._curve.derivative()
        self._ends = (float(self._slope(volts[0])), float(self._slope(volts[-1])))

    def frequency(self, vctrl):
        # straight lines beyond the measured points, floored at zero
        v = np.asarray(vctrl, float)
        inside = np.clip(v, self.volts[0], self.volts[-1])
        result = self._curve(inside)
        result = result + np.where(v < self.volts[0], (v - self.volts[0]) * self._ends[0], 0.0)
        result = result + np.where(v > self.volts[-1], (v - self.volts[-1]) * self._ends[1], 0.0)
        return np.maximum(result, 0.0)

    def slope(self, vctrl):
        v = np.asarray(vctrl, float)
        inside = self._slope(np.clip(v, self.volts[0], self.volts[-1]))
        return np.where(v < self.volts[0], self._ends[0], np.where(v > self.volts[-1], self._ends[1], inside))

    def control_for(self, hertz):
        """vctrl at which the band runs at hertz, inside the measured points."""
        if not self.hertz[0] <= hertz <= self.hertz[-1]:
            raise ModelError(f"{hertz / 1e6:.2f} MHz lies outside {self.hertz[0] / 1e6:.2f} to "
                             f"{self.hertz[-1] / 1e6:.2f} MHz")
        roots = self._curve.solve(hertz, extrapolate=False)
        return float(roots[0]) if roots.size else float(np.interp(hertz, self.hertz, self.volts))


class Gate:
    """A preset gate's conductance against the voltage across it, zero node minus tap.

    Straight between the measured points and held at the end values beyond them.
    """

    def __init__(self, across, conductance, name="gate"):
        across, conductance = np.asarray(across, float), np.asarray(conductance, float)
        if across.ndim != 1 or across.size < 2 or across.shape != conductance.shape:
            raise ModelError(f"{name}: across_v and conductance_s must be lists of equal length, two or more")
        if not (np.all(np.isfinite(across)) and np.all(np.isfinite(conductance))):
            raise ModelError(f"{name} holds a non-finite value")
        if np.any(np.diff(across) <= 0):
            raise ModelError(f"{name}.across_v must rise strictly")
        if np.any(conductance <= 0):
            raise ModelError(f"{name}.conductance_s must be positive")
        self.across, self.conductance = across, conductance

    def current(self, across):
        """Current out of the zero node into the tap."""
        across = np.asarray(across, float)
        return np.interp(across, self.across, self.conductance) * across


@dataclass(frozen=True)
class Params:
    vdda: float
    ref_frequency: float
    unit_up: float
    unit_dn: float
    idle: float
    zero_offset: float
    pulse_gain: float
    reset: float
    detector_offset: float
    r1: float
    c1: float
    c2: float
    preset_tau: float
    ladder: dict
    bands: tuple
    divider_delay: float
    sampling_delay: float
    tables: dict
    noise: dict = None
    preset_gates: dict = None
    pump_delay: float = 0.0
    monitor: tuple = None

    @property
    def ref_period(self):
        return 1.0 / self.ref_frequency

    def icp(self, trim, direction="mean"):
        unit = {"up": self.unit_up, "dn": self.unit_dn, "mean": 0.5 * (self.unit_up + self.unit_dn)}[direction]
        return unit * (trim + 1) * self.pulse_gain


def _number(tables, section, key):
    name = f"{section}.{key}"
    try:
        value = tables[section][key]
    except (KeyError, TypeError):
        raise ModelError(f"missing key {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if name in POSITIVE and value <= 0:
        raise ModelError(f"{name} must be positive, not {value!r}")
    if name in NOT_NEGATIVE and value < 0:
        raise ModelError(f"{name} must not be negative, not {value!r}")
    return float(value)


def _optional(tables, section, key):
    """A key that older files lack, zero when absent, otherwise finite and not negative."""
    if key not in tables[section]:
        return 0.0
    value = _number(tables, section, key)
    if value < 0:
        raise ModelError(f"{section}.{key} must not be negative, not {value!r}")
    return value


def _numbers(name, values):
    if not isinstance(values, list) or not values:
        raise ModelError(f"{name} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} holds {value!r}, not a finite number")
    return [float(value) for value in values]


def parse_noise(table):
    """The noise table: every key of NOISE, each finite and not negative."""
    if not isinstance(table, dict):
        raise ModelError("noise must be a table")
    unknown = sorted(set(table) - set(NOISE))
    if unknown:
        raise ModelError(f"noise holds unknown keys {', '.join(unknown)}")
    values = {}
    for key in NOISE:
        value = _number({"noise": table}, "noise", key)
        if value < 0:
            raise ModelError(f"noise.{key} must not be negative, not {value!r}")
        values[key] = value
    return values


def parse_gates(table):
    """The measured preset gate of every tap, or None for a file that has only preset_tau_s."""
    if table is None:
        return None
    if not isinstance(table, dict):
        raise ModelError("filter.preset_gate must be a table")
    unknown = sorted(set(table) - set(TAPS))
    if unknown:
        raise ModelError(f"filter.preset_gate holds unknown keys {', '.join(unknown)}")
    gates = {}
    for tap in TAPS:
        name = f"filter.preset_gate.{tap}"
        gate = table.get(tap)
        if not isinstance(gate, dict):
            raise ModelError(f"missing table {name}")
        for key in ("across_v", "conductance_s"):
            if key not in gate:
                raise ModelError(f"missing key {name}.{key}")
        gates[tap] = Gate(_numbers(f"{name}.across_v", gate["across_v"]),
                          _numbers(f"{name}.conductance_s", gate["conductance_s"]), name)
    return gates


def parse_monitor(tables, vdda, ladder):
    """Low and high taps of the vctrl window monitor in volts, from [monitor] or the default fractions."""
    table = tables.get("monitor")
    if table is None:
        return tuple(fraction * vdda for fraction in MONITOR_DEFAULT)
    if not isinstance(table, dict):
        raise ModelError("monitor must be a table")
    low, high = _number(tables, "monitor", "low_v"), _number(tables, "monitor", "high_v")
    if not ladder["lo"] < low < high < ladder["hi"]:
        raise ModelError(f"monitor taps {low} and {high} V must lie in order inside vc_lo to vc_hi")
    return low, high


def parse_params(tables):
    """Params from the tables of a parameter file, every key checked."""
    if not isinstance(tables, dict):
        raise ModelError("a parameter file holds tables")
    values = {f"{section}.{key}": _number(tables, section, key) for section, keys in SCALARS.items() for key in keys}
    ladder = {tap: values[f"ladder.vc_{tap}"] for tap in TAPS}
    if not all(ladder[a] < ladder[b] for a, b in zip(TAPS, TAPS[1:])):
        raise ModelError("ladder taps must rise from vc_lo to vc_hi")

    oscillator = tables.get("oscillator")
    if not isinstance(oscillator, dict):
        raise ModelError("missing table oscillator")
    low, high = ladder["lo"] - WINDOW_MARGIN, ladder["hi"] + WINDOW_MARGIN
    bands = []
    for band in range(BANDS):
        name = f"oscillator.band{band}"
        table = oscillator.get(f"band{band}")
        if not isinstance(table, dict):
            raise ModelError(f"missing table {name}")
        for key in ("vctrl_v", "frequency_hz"):
            if key not in table:
                raise ModelError(f"missing key {name}.{key}")
        volts = _numbers(f"{name}.vctrl_v", table["vctrl_v"])
        hertz = _numbers(f"{name}.frequency_hz", table["frequency_hz"])
        if len(volts) < LEAST_POINTS:
            raise ModelError(f"{name}.vctrl_v holds {len(volts)} points, {LEAST_POINTS} needed")
        # the measured vctrl sits a few mV off its set value, so allow 10 mV at the window edges
        if volts[0] > low + 0.01 or volts[-1] < high - 0.01:
            raise ModelError(f"{name}.vctrl_v must span {low:.3f} to {high:.3f} V")
        bands.append(Tuning(volts, hertz, name))

    return Params(
        vdda=values["supply.vdda_v"], ref_frequency=values["reference.frequency_hz"],
        unit_up=values["pump.unit_up_a"], unit_dn=values["pump.unit_dn_a"], idle=values["pump.idle_a"],
        zero_offset=values["pump.zero_offset_s"], pulse_gain=values["pump.pulse_gain"],
        reset=values["detector.reset_s"], detector_offset=values["detector.offset_s"],
        r1=values["filter.r1_ohm"], c1=values["filter.c1_f"], c2=values["filter.c2_f"],
        preset_tau=values["filter.preset_tau_s"], ladder=ladder, bands=tuple(bands),
        divider_delay=values["divider.delay_s"], sampling_delay=values["loop.sampling_delay_s"], tables=tables,
        noise=parse_noise(tables["noise"]) if "noise" in tables else None,
        preset_gates=parse_gates(tables["filter"].get("preset_gate")),
        pump_delay=_optional(tables, "pump", "delay_s"),
        monitor=parse_monitor(tables, values["supply.vdda_v"], ladder))


def load_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is not valid TOML: {error}") from None
    try:
        return parse_params(tables)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, np.floating, np.integer)):
        return repr(float(value)) if not isinstance(value, (int, np.integer)) else str(int(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise ModelError(f"cannot write {value!r} to a parameter file")


def format_params(tables, comment):
    """TOML text of nested tables of scalars and lists, with a first comment line."""
    lines = [f"# {comment}"]

    def write(prefix, table):
        scalars = {key: value for key, value in table.items() if not isinstance(value, dict)}
        if scalars:
            lines.extend(["", f"[{prefix}]"])
            lines.extend(f"{key} = {_toml_value(value)}" for key, value in scalars.items())
        for key, value in table.items():
            if isinstance(value, dict):
                write(f"{prefix}.{key}", value)

    for section, table in tables.items():
        write(section, table)
    return "\n".join(lines) + "\n"
