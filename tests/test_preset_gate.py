import numpy as np
import pytest

from hebe.measure import MeasurementError
from hebe.tuning import preset_gate, preset_tau
from model import Loop, ModelError, load_params
from model.filter import Filter
from model.params import Gate, parse_params
from tests.test_model import C1, C2, R1, SYNTHETIC, TAU, tables

TOTAL = C1 + C2


def bent_gate(start, tap):
    """A gate that conducts ten times more with the full step across it than near its tap."""
    across = np.sort((start - tap) * np.geomspace(1.0, 1e-3, 40))
    return Gate(across, TOTAL / TAU * (1 + 9 * np.abs(across / (start - tap)) ** 2))


def run(gate, start, tap, span=400e-9):
    time = np.linspace(0.0, span, 1601)
    vctrl, vzero = Filter(R1, C1, C2, 1.0).preset(start, start, 0.0, tap, gate, span)(time)
    return time, vctrl, vzero


def test_constant_gate_equals_the_linear_preset():
    gate = Gate([-1.0, 1.0], [TOTAL / TAU] * 2)
    linear = Filter(R1, C1, C2, TAU).preset(0.5, 0.6, 3e-6, 0.846)
    gated = Filter(R1, C1, C2, 1.0).preset(0.5, 0.6, 3e-6, 0.846, gate, 600e-9)
    for time in (0.0, 2e-9, 40e-9, 200e-9, 600e-9):
        assert np.array(gated(time)) == pytest.approx(np.array(linear(time)), abs=1e-7)


def test_gate_holds_its_end_conductance_beyond_the_points():
    gate = Gate([0.01, 0.1], [1e-3, 2e-3])
    assert gate.current(0.055) == pytest.approx(0.055 * 1.5e-3)
    assert gate.current(0.5) == pytest.approx(0.5 * 2e-3)
    assert gate.current(-0.02) == pytest.approx(-0.02 * 1e-3)


@pytest.mark.parametrize("start, tap", [(1.15, 0.54), (0.54, 1.15), (0.94, 0.76)])
def test_fitted_gate_recovers_a_bent_preset(start, tap):
    gate = bent_gate(start, tap)
    time, vctrl, vzero = run(gate, start, tap)
    with pytest.raises(MeasurementError, match="rms error"):
        preset_tau(time, vctrl, tap, R1, C1, C2)
    across, conductance, error = preset_gate(time, vctrl, vzero, tap, R1, C1, C2)
    assert error < 2e-3 * abs(start - tap)
    assert conductance == pytest.approx(np.interp(across, gate.across, gate.conductance), rel=0.03)


def test_fitted_gate_of_a_single_time_constant_is_flat():
    start, tap = 0.54, 1.15
    time, vctrl, vzero = run(Gate([-1.0, 1.0], [TOTAL / TAU] * 2), start, tap)
    _, conductance, _ = preset_gate(time, vctrl, vzero, tap, R1, C1, C2)
    assert conductance == pytest.approx(TOTAL / TAU, rel=0.01)


def test_gate_fit_catches_a_wrong_capacitor_or_tap():
    start, tap = 1.15, 0.54
    time, vctrl, vzero = run(bent_gate(start, tap), start, tap)
    across, conductance, _ = preset_gate(time, vctrl, vzero, tap, R1, C1, C2)
    _, doubled, _ = preset_gate(time, vctrl, vzero, tap, R1, 2 * C1, C2, limit=None)
    assert doubled[-1] == pytest.approx(2 * conductance[-1], rel=0.1)
    with pytest.raises(MeasurementError):
        preset_gate(time, vctrl, vzero, tap + 0.05, R1, C1, C2)
    with pytest.raises(MeasurementError):
        preset_gate(time, vctrl, vzero[::-1], tap, R1, C1, C2)


def test_gate_fit_refuses_garbled_input():
    start, tap = 1.15, 0.54
    time, vctrl, vzero = run(bent_gate(start, tap), start, tap)
    with pytest.raises(MeasurementError):
        preset_gate(time, vctrl, vzero[:-1], tap, R1, C1, C2)
    with pytest.raises(MeasurementError):
        preset_gate(time, np.where(time > 1e-7, np.nan, vctrl), vzero, tap, R1, C1, C2)
    with pytest.raises(MeasurementError, match="too close"):
        preset_gate(time, vctrl, vzero, start - 0.01, R1, C1, C2)


def with_gates(conductance=TOTAL / TAU):
    result = tables()
    result["filter"]["preset_gate"] = {
        tap: {"across_v": [-0.6, -0.01, 0.01, 0.6], "conductance_s": [conductance] * 4}
        for tap in ("lo", "ml", "mid", "mh", "hi")}
    return result


def test_old_parameter_file_has_no_gates_and_a_new_one_has_five():
    assert load_params(SYNTHETIC).preset_gates is None
    assert sorted(parse_params(with_gates()).preset_gates) == ["hi", "lo", "mh", "mid", "ml"]


def test_bad_gate_tables_are_refused():
    result = with_gates()
    del result["filter"]["preset_gate"]["mh"]
    with pytest.raises(ModelError, match="preset_gate.mh"):
        parse_params(result)
    result = with_gates()
    result["filter"]["preset_gate"]["lo"]["across_v"] = [0.6, 0.01, -0.01, -0.6]
    with pytest.raises(ModelError, match="rise"):
        parse_params(result)
    result = with_gates(-1e-3)
    with pytest.raises(ModelError, match="positive"):
        parse_params(result)
    result = with_gates()
    result["filter"]["preset_gate"]["top"] = result["filter"]["preset_gate"]["lo"]
    with pytest.raises(ModelError, match="unknown"):
        parse_params(result)


def test_loop_with_constant_gates_follows_the_loop_with_preset_tau():
    linear, gated = load_params(SYNTHETIC), parse_params(with_gates())
    ends = []
    for params in (linear, gated):
        loop = Loop(params, vctrl=0.3)
        loop.apply(en=1, hold=1, preset="mh", band=4)
        loop.run_until(150e-9)
        ends.append(loop.vctrl)
    assert ends[1] == pytest.approx(ends[0], abs=1e-6)
    assert abs(ends[0] - linear.ladder["mh"]) > 1e-3


def test_loop_with_half_the_gate_conductance_lags():
    ends = []
    for factor in (1.0, 0.5):
        loop = Loop(parse_params(with_gates(factor * TOTAL / TAU)), vctrl=0.3)
        loop.apply(en=1, hold=1, preset="mh", band=4)
        loop.run_until(100e-9)
        ends.append(loop.vctrl)
    assert ends[1] < ends[0] - 0.02
