import numpy as np
from scipy.optimize import minimize_scalar

from hebe.measure import MeasurementError, _checked, crossings
from model.filter import Filter
from model.params import Gate

GATE_POINTS = 12
GATE_SPAN = 0.01
GATE_STEP = 0.25e-9


def plateaus(time, differential, vctrl, starts, settle, least_edges):
    """(mean vctrl, frequency) of each plateau between successive starts, skipping settle after each start.

    The frequency is taken from the rising zero crossings of the differential ring voltage.
    """
    time, differential = _checked(time, differential)
    _, vctrl = _checked(time, vctrl)
    starts = np.asarray(starts, float)
    if starts.size < 2 or np.any(np.diff(starts) <= settle):
        raise MeasurementError("plateaus need two starts or more, each longer than the settling time")
    if starts[-1] > time[-1] + 0.01 * (starts[-1] - starts[-2]):
        raise MeasurementError(f"the run ends at {time[-1]:.4e} s, before the last plateau at {starts[-1]:.4e} s")
    edges = crossings(time, differential, 0.0, "rise")
    result = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = edges[(edges > begin + settle) & (edges <= end)]
        if inside.size < least_edges:
            raise MeasurementError(f"{inside.size} ring edges in the plateau from {begin:.4e} s, {least_edges} needed")
        window = (time >= inside[0]) & (time <= inside[-1])
        result.append((float(np.mean(vctrl[window])), (inside.size - 1) / (inside[-1] - inside[0])))
    return result


def preset_tau(time, vctrl, target, r1, c1, c2, limit=0.02):
    """preset_tau_s of the model's filter whose preset from vctrl's first value best follows vctrl.

    The zero node is taken to start at vctrl's first value too. The fit must stay within limit
    times the step in rms, unless limit is None.
    """
    time, vctrl = _checked(time, vctrl)
    if abs(vctrl[0] - target) < 0.05:
        raise MeasurementError("the preset starts within 50 mV of its tap, too close to fit")

    def error(log_tau):
        state = Filter(r1, c1, c2, 10.0 ** log_tau).preset(vctrl[0], vctrl[0], 0.0, target)
        return float(np.mean((state(time - time[0])[0] - vctrl) ** 2))

    best = minimize_scalar(error, bounds=(-10.0, -5.0), method="bounded", options={"xatol": 1e-5})
    tau = 10.0 ** best.x
    if limit is not None and np.sqrt(best.fun) > limit * abs(vctrl[0] - target):
        raise MeasurementError(f"vctrl does not follow the model's preset: rms error {1e3 * np.sqrt(best.fun):.1f} mV")
    if not 1.01e-10 < tau < 0.99e-5:
        raise MeasurementError(f"preset time constant {tau:.3e} s lies at the end of the search")
    return tau


def preset_gate(time, vctrl, vzero, target, r1, c1, c2, points=GATE_POINTS, limit=0.02):
    """(across_v, conductance_s) of the preset gate, and the rms error of the model's preset with it.

    The gate current is C1 dvzero/dt plus the current through R1, on a uniform grid. The conductance
    is fitted as straight pieces between points spaced geometrically from the first voltage across
    to GATE_SPAN of it. The model's preset with that gate must follow vctrl within limit times the
    step in rms.
    """
    time, vctrl = _checked(time, vctrl)
    _, vzero = _checked(time, vzero)
    if not np.isfinite(target):
        raise MeasurementError("the tap voltage is not finite")
    first = vzero[0] - target
    if abs(first) < 0.05:
        raise MeasurementError("the preset starts within 50 mV of its tap, too close to fit")

    grid = np.arange(time[0], time[-1], GATE_STEP)
    v_grid, z_grid = np.interp(grid, time, vctrl), np.interp(grid, time, vzero)
    out_of_zero = -(c1 * np.gradient(z_grid, GATE_STEP, edge_order=2) + (z_grid - v_grid) / r1)
    across = z_grid - target

    nodes = np.sort(first * np.geomspace(1.0, GATE_SPAN, points))
    used = (np.sign(across) == np.sign(first)) & (np.abs(across) >= 0.5 * abs(first) * GATE_SPAN)
    if np.count_nonzero(used) < 4 * points:
        raise MeasurementError(f"{np.count_nonzero(used)} samples of the gate current, {4 * points} needed")
    # the rows are divided by the voltage across, so every piece is fitted as a conductance
    basis = np.stack([np.interp(across[used], nodes, np.eye(points)[k]) for k in range(points)], axis=1)
    conductance, *_ = np.linalg.lstsq(basis, out_of_zero[used] / across[used], rcond=None)
    if np.any(conductance <= 0):
        raise MeasurementError("the gate current does not flow towards the tap")

    gate = Gate(nodes, conductance)
    state = Filter(r1, c1, c2, 1.0).preset(vctrl[0], vzero[0], 0.0, target, gate, time[-1] - time[0])
    error = float(np.sqrt(np.mean((state(time - time[0])[0] - vctrl) ** 2)))
    if limit is not None and error > limit * abs(first):
        raise MeasurementError(f"vctrl does not follow the model's preset with the fitted gate: rms error "
                               f"{1e3 * error:.1f} mV")
    return nodes, conductance, error


def edge_delay(clock_rises, output_rises):
    """Median time from each output rising edge's latest clock rising edge."""
    clock_rises, output_rises = np.asarray(clock_rises, float), np.asarray(output_rises, float)
    output_rises = output_rises[output_rises > clock_rises[0]] if clock_rises.size else output_rises[:0]
    if output_rises.size < 2:
        raise MeasurementError("fewer than two output edges after the first clock edge")
    latest = clock_rises[np.searchsorted(clock_rises, output_rises, side="right") - 1]
    return float(np.median(output_rises - latest))
