import numpy as np
import pytest

from hebe import measure
from hebe.measure import MeasurementError


def square(time, frequency, delay=0.0, high=1.8):
    return high * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)


def sine(time, frequency, delay=0.0):
    return 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


def test_crossings_interpolate_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.75])


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_of_known_sine():
    time = np.linspace(0, 50e-9, 20001)
    assert measure.frequency(time, sine(time, 800e6), 0.9) == pytest.approx(800e6, rel=1e-4)
    assert measure.frequency(time, sine(time, 500e6), 0.9) == pytest.approx(500e6, rel=1e-4)


def test_frequency_needs_cycles():
    time = np.linspace(0, 3e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.frequency(time, sine(time, 800e6), 0.9)


def test_detector_offsets_sign():
    ref = np.arange(10) * 10e-9
    assert measure.detector_offsets(ref, ref + 150e-12)[1] == pytest.approx(np.full(10, 150e-12))
    assert measure.detector_offsets(ref, ref - 150e-12)[1] == pytest.approx(np.full(10, -150e-12))


def lock_edges(offset, modulus=8, periods=40, skip=None):
    ref = 100e-9 + np.arange(periods + 1) * 10e-9
    div = ref + offset
    osc = div[0] - 10e-9 + np.arange((periods + 2) * modulus) * 10e-9 / modulus
    if skip is not None:
        osc = np.delete(osc, skip)
    return ref, div, osc


def test_lock_state_locked_with_signed_offset():
    for offset in (130e-12, -130e-12):
        locked, mean = measure.lock_state(*lock_edges(offset), 8)
        assert locked
        assert mean == pytest.approx(offset)


def test_lock_state_sees_a_missing_cycle_and_wander():
    ref, div, osc = lock_edges(50e-12, skip=300)
    assert not measure.lock_state(ref, div, osc, 8)[0]
    ref, div, osc = lock_edges(50e-12)
    assert not measure.lock_state(ref, div, osc, 7)[0]
    div = div + np.linspace(0, 60e-12, div.size)
    assert not measure.lock_state(ref, div, osc, 8)[0]


def test_lock_state_needs_enough_cycles():
    ref, div, osc = lock_edges(0.0, periods=10)
    with pytest.raises(MeasurementError):
        measure.lock_state(ref, div, osc, 8)


def test_static_phase_error_is_a_magnitude():
    for offset in (130e-12, -130e-12, 210e-12, -210e-12):
        ref, div, _ = lock_edges(offset)
        assert measure.static_phase_error(ref, div) == pytest.approx(abs(offset))


def test_static_phase_error_refuses_a_missing_edge():
    ref, div, _ = lock_edges(30e-12)
    with pytest.raises(MeasurementError):
        measure.static_phase_error(ref, np.delete(div, -3))


def test_spur_of_known_modulation():
    modulus, period = 8, 10e-9
    cycle = np.arange(200 * modulus)
    for beta, expected in ((0.02, 20 * np.log10(0.01)), (0.002, 20 * np.log10(0.001))):
        phase = beta * np.sin(2 * np.pi * cycle / modulus + 0.3)
        edges = (cycle + phase / (2 * np.pi)) * period / modulus + 5e-9
        assert measure.reference_spur_dbc(edges, period, modulus) == pytest.approx(expected, abs=0.05)


def test_spur_refuses_wrong_period():
    edges = np.arange(80) * 1.25e-9
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(edges, 10e-9, 7)


def test_mean_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = 1e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8e-3, rel=1e-4)
    assert measure.mean_power(time, 2 * current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, current, 1.8, 0, 20e-9)


def test_pulses_pairs_rise_with_next_fall():
    time = np.arange(0, 10.0, 0.01)
    value = np.where(((time > 1) & (time < 1.5)) | ((time > 4) & (time < 6)), 1.0, 0.0)
    found = measure.pulses(time, value, 0.5, 0, 10)
    assert [fall - rise for rise, fall in found] == pytest.approx([0.5, 2.0], abs=0.02)
    assert measure.pulses(time, value, 0.5, 3, 10)[0][0] == pytest.approx(4.0, abs=0.01)


def test_cycle_counts_of_a_known_divider():
    clock = np.arange(200) * 1.25e-9
    for modulus in (5, 8):
        counts, errors = measure.cycle_counts(clock, clock[::modulus] + 0.1e-9)
        assert set(counts) == {modulus}
        assert np.all(errors < 1e-6)
    with pytest.raises(MeasurementError):
        measure.cycle_counts(clock[:1], clock)


def test_line_zero_sign_and_garbage():
    assert measure.line_zero([-2.0, 0.0, 2.0], [-1.0, 1.0, 3.0]) == pytest.approx(-1.0)
    assert measure.line_zero([-2.0, 0.0, 2.0], [3.0, 1.0, -1.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        measure.line_zero([1.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.line_zero([0.0, 1.0], [1.0, 1.0])


def test_charge_per_cycle_of_known_pulses():
    time = np.linspace(0, 100e-9, 100001)
    for width in (1e-9, 2e-9):
        current = np.where((time % 10e-9) < width, 40e-6, 0.0)
        charge = measure.charge_per_cycle(time, current, 5e-9, 10e-9, 8)
        assert charge == pytest.approx(40e-6 * width, rel=2e-3)
    with pytest.raises(MeasurementError):
        measure.charge_per_cycle(time, current, 5e-9, 10e-9, 20)


def test_pump_slopes_and_zero():
    offsets = np.array([-150.0, -50.0, 0.0, 50.0, 150.0]) * 1e-12
    charges = 30e-6 * (offsets - 20e-12)
    assert measure.fitted_slope(offsets, charges, 100e-12) == pytest.approx(30e-6)
    assert measure.fitted_slope(offsets[::-1], charges[::-1], 200e-12) == pytest.approx(30e-6)
    assert measure.local_slopes(offsets[::-1], charges[::-1]) == pytest.approx(np.full(4, 30e-6))
    assert measure.zero_offset(offsets, charges) == pytest.approx(20e-12)
    assert measure.zero_offset(offsets[::-1], -charges[::-1]) == pytest.approx(20e-12)
    with pytest.raises(MeasurementError):
        measure.zero_offset(offsets, charges + 1.0)
    with pytest.raises(MeasurementError):
        measure.fitted_slope(offsets, charges, 10e-12)
    with pytest.raises(MeasurementError):
        measure.local_slopes(offsets[:1], charges[:1])


def test_window_error_and_mismatch():
    assert measure.window_error_pct([10.0, 11.0, 10.0]) == pytest.approx(10.0)
    assert measure.window_error_pct([10.0, 10.0, 12.0]) == pytest.approx(100 * 1 / 11)
    assert measure.mismatch_pct([10.0, 10.0], [-9.0, -11.0]) == pytest.approx(100 * 1 / 9.5)
    assert measure.mismatch_pct([9.0, 10.0], [10.0, 10.0]) == pytest.approx(100 * 1 / 9.5)
    assert measure.mismatch_pct([10.0, 9.0], [10.0, 10.0]) == pytest.approx(100 * 1 / 9.5)
    with pytest.raises(MeasurementError):
        measure.window_error_pct([10.0, np.nan])
    with pytest.raises(MeasurementError):
        measure.mismatch_pct([0.0], [0.0])


def test_carried_band_keeps_nearest_midpoint_and_signs_the_margin():
    low, high = [500.0, 600.0, 700.0], [620.0, 720.0, 820.0]
    assert measure.carried_band(low, high, low, high, 800.0) == (2, pytest.approx(20 / 800))
    hotter = [460.0, 560.0, 660.0], [580.0, 680.0, 780.0]
    band, margin = measure.carried_band(low, high, *hotter, 800.0)
    assert band == 2 and margin == pytest.approx(-20 / 800)
    band, margin = measure.carried_band(*hotter, low, high, 640.0)
    assert band == 1 and margin == pytest.approx(40 / 640)
    with pytest.raises(MeasurementError):
        measure.carried_band(low, high, low[:2], high, 800.0)


def test_period_wander_wraps_both_ways():
    edges = 3e-9 + np.arange(8) * 10e-9
    assert measure.period_wander(edges + np.array([0, 1, -1, 1, -1, 0, 0, 0]) * 1e-15, 10e-9) < 1e-14
    late = edges.copy()
    late[4] += 2e-9
    assert measure.period_wander(late, 10e-9) == pytest.approx(2e-9)
    early = edges.copy()
    early[4] -= 3e-9
    assert measure.period_wander(early, 10e-9) == pytest.approx(3e-9)
    with pytest.raises(MeasurementError):
        measure.period_wander(edges[:2], 10e-9)


def test_offset_drift_of_a_known_creep():
    ref = 100e-9 + np.arange(40) * 10e-9
    creep = np.linspace(0, 1.9e-12, 40)
    assert measure.offset_drift(ref, ref - 50e-12 + creep) == pytest.approx(19 * 1.9e-12 / 39, rel=1e-6)
    assert measure.offset_drift(ref, ref - 50e-12 - creep) == pytest.approx(-19 * 1.9e-12 / 39, rel=1e-6)
    assert measure.offset_drift(ref, ref + 80e-12) == pytest.approx(0.0, abs=1e-18)


def test_offset_drift_refuses_short_or_gapped_input():
    ref = 100e-9 + np.arange(40) * 10e-9
    with pytest.raises(MeasurementError):
        measure.offset_drift(ref[:10], ref[:10])
    with pytest.raises(MeasurementError):
        measure.offset_drift(ref, np.delete(ref, 35))


def test_delayed_crossings_start_at_the_first_moved_source_edge():
    sources = 10e-9 * np.arange(1, 40) + 3e-9
    sources = np.where(sources > 200e-9, sources + 100e-12, sources)
    crossings = sources + 105e-12
    delayed = measure.delayed_crossings(crossings, sources, 200e-9)
    assert delayed[0] == pytest.approx(203e-9 + 205e-12)
    assert delayed.size == np.count_nonzero(sources > 200e-9)


def test_delayed_crossings_skip_an_early_edge_that_crosses_after_the_step():
    # this edge leaves its source 50 ps before the step and crosses 55 ps after it
    sources = 10e-9 * np.arange(1, 40) - 50e-12
    sources = np.where(sources > 200e-9, sources + 100e-12, sources)
    crossings = sources + 105e-12
    delayed = measure.delayed_crossings(crossings, sources, 200e-9)
    assert crossings[crossings > 200e-9][0] == pytest.approx(200e-9 + 55e-12)
    assert delayed[0] == pytest.approx(210e-9 + 55e-12 + 100e-12)


def test_delayed_crossings_refuse_garbled_edges():
    sources = 10e-9 * np.arange(1, 40)
    with pytest.raises(measure.MeasurementError):
        measure.delayed_crossings(sources + 6e-9, sources, 100e-9)
    with pytest.raises(measure.MeasurementError):
        measure.delayed_crossings(sources[::-1], sources, 100e-9)
    with pytest.raises(measure.MeasurementError, match="no source edge"):
        measure.delayed_crossings(sources + 1e-10, sources, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.delayed_crossings(np.where(sources > 1e-7, np.nan, sources), sources, 5e-8)
