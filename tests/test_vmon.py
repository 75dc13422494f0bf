import numpy as np
import pytest

from hebe import vmon
from hebe.measure import MeasurementError


def triangle(time, top, bottom, turn):
    """Control falling linearly from top to bottom until turn, then rising back at the same rate."""
    rate = (top - bottom) / turn
    return np.where(time < turn, top - rate * time, bottom + rate * (time - turn))


def comparator(control, assert_at, release_at, falling_asserts=True):
    """Ideal output with hysteresis: 1.8 V while asserted, asserted past assert_at, released past release_at."""
    state, out = False, []
    for value in control:
        if falling_asserts:
            state = value < assert_at if not state else value < release_at
        else:
            state = value > assert_at if not state else value > release_at
        out.append(1.8 * state)
    return np.array(out)


def test_trip_points_of_known_low_comparator():
    time = np.linspace(0, 2e-6, 200001)
    control = triangle(time, 0.60, 0.50, 1e-6)
    output = comparator(control, 0.5400, 0.5445)
    found = vmon.trip_points(time, control, output, 0.9, 0.0, 2e-6)
    assert found["rise"] == pytest.approx(0.5400, abs=2e-6)
    assert found["fall"] == pytest.approx(0.5445, abs=2e-6)


def test_trip_points_keep_edges_apart():
    # an inverted output swaps which control level belongs to which edge
    time = np.linspace(0, 2e-6, 200001)
    control = triangle(time, 0.60, 0.50, 1e-6)
    output = 1.8 - comparator(control, 0.5400, 0.5445)
    found = vmon.trip_points(time, control, output, 0.9, 0.0, 2e-6)
    assert found["fall"] == pytest.approx(0.5400, abs=2e-6)
    assert found["rise"] == pytest.approx(0.5445, abs=2e-6)


def test_trip_points_refuse_missing_or_extra_edges():
    time = np.linspace(0, 2e-6, 2001)
    control = triangle(time, 0.60, 0.50, 1e-6)
    with pytest.raises(MeasurementError):
        vmon.trip_points(time, control, np.zeros_like(time), 0.9, 0.0, 2e-6)
    chatter = 1.8 * (np.sin(2 * np.pi * 5e6 * time) > 0)
    with pytest.raises(MeasurementError):
        vmon.trip_points(time, control, chatter, 0.9, 0.0, 2e-6)
    with pytest.raises(MeasurementError):
        vmon.trip_points(time, control, comparator(control, 0.54, 0.5445), 0.9, 0.0, 3e-6)
    with pytest.raises(MeasurementError):
        vmon.trip_points(time, control[:-1], comparator(control, 0.54, 0.5445), 0.9, 0.0, 2e-6)
    garbled = control.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        vmon.trip_points(time, garbled, comparator(control, 0.54, 0.5445), 0.9, 0.0, 2e-6)


def test_window_distances_pick_the_nearer_trip_of_each():
    low = {"rise": 0.560, "fall": 0.565}
    high = {"rise": 1.135, "fall": 1.131}
    inside = vmon.window_distances(low, high, 0.540, 1.152)
    assert inside["low_fall"] == pytest.approx(0.020)
    assert inside["low_rise"] == pytest.approx(0.025)
    assert inside["high_rise"] == pytest.approx(0.017)
    assert inside["high_fall"] == pytest.approx(0.021)
    assert inside["low"] == pytest.approx(0.020)
    assert inside["high"] == pytest.approx(0.017)


def test_window_distances_worst_in_either_order():
    # a trip outside the window is negative and wins whichever edge carries it
    for low in ({"rise": 0.535, "fall": 0.545}, {"rise": 0.545, "fall": 0.535}):
        assert vmon.window_distances(low, {"rise": 1.13, "fall": 1.12}, 0.540, 1.152)["low"] == pytest.approx(-0.005)
    for high in ({"rise": 1.16, "fall": 1.14}, {"rise": 1.14, "fall": 1.16}):
        assert vmon.window_distances({"rise": 0.56, "fall": 0.565}, high, 0.540, 1.152)["high"] == pytest.approx(-0.008)


def test_window_distances_refuse_garbled_input():
    good = {"rise": 0.56, "fall": 0.565}
    with pytest.raises(MeasurementError):
        vmon.window_distances({"rise": 0.56}, good, 0.54, 1.15)
    with pytest.raises(MeasurementError):
        vmon.window_distances(good, {"rise": np.nan, "fall": 1.13}, 0.54, 1.15)
    with pytest.raises(MeasurementError):
        vmon.window_distances(good, good, 1.15, 0.54)


def test_hysteresis_of_both_comparators():
    assert vmon.hysteresis({"rise": 0.5600, "fall": 0.5643}, "fall") == pytest.approx(0.0043)
    assert vmon.hysteresis({"rise": 1.1350, "fall": 1.1308}, "rise") == pytest.approx(0.0042)


def test_hysteresis_refuses_a_band_on_the_wrong_side():
    with pytest.raises(MeasurementError):
        vmon.hysteresis({"rise": 0.5643, "fall": 0.5600}, "fall")
    with pytest.raises(MeasurementError):
        vmon.hysteresis({"rise": 1.1308, "fall": 1.1350}, "rise")
    with pytest.raises(MeasurementError):
        vmon.hysteresis({"rise": 1.1350, "fall": 1.1308}, "both")


def test_step_charge_of_known_pulse_on_a_ramp_current():
    # 7 nA of gate charging that grows to 10 nA, and a 0.2 fC pulse at 1 us
    time = np.linspace(0, 2e-6, 40001)
    baseline = 7e-9 + 3e-9 * (time > 1e-6)
    pulse = 0.2e-15 / 5e-9 * ((time > 1e-6) & (time < 1.005e-6))
    assert vmon.step_charge(time, baseline + pulse, 1e-6, 100e-9, 15e-9) == pytest.approx(0.2e-15, rel=1e-2)
    assert vmon.step_charge(time, baseline - 2 * pulse, 1e-6, 100e-9, 15e-9) == pytest.approx(-0.4e-15, rel=1e-2)


def test_step_charge_refuses_bad_windows():
    time = np.linspace(0, 1e-6, 1001)
    current = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        vmon.step_charge(time, current, 0.05e-6, 100e-9, 15e-9)
    with pytest.raises(MeasurementError):
        vmon.step_charge(time, current, 0.5e-6, 10e-9, 15e-9)
    with pytest.raises(MeasurementError):
        vmon.step_charge(time, current[:-1], 0.5e-6, 100e-9, 15e-9)
