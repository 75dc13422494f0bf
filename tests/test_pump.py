import numpy as np
import pytest

from hebe.measure import MeasurementError
from hebe.pump import cycle_charges, settle_cycles, zero_and_gain


def pulse_train(edges, widths, amplitude, stop):
    """Current of amplitude from each edge for its width, on a 1 ps grid."""
    time = np.arange(0.0, stop, 1e-12)
    current = np.zeros_like(time)
    for edge, width in zip(edges, widths):
        current[(time >= edge) & (time < edge + width)] = amplitude
    return time, current


def test_cycle_charges_of_known_pulses():
    edges = np.array([5e-9, 15e-9, 25e-9])
    time, current = pulse_train(edges, [100e-12, 300e-12, 200e-12], 20e-6, 40e-9)
    charges = cycle_charges(time, current, edges, 2e-9, 10e-9)
    assert charges == pytest.approx([2e-15, 6e-15, 4e-15], rel=2e-2)


def test_cycle_charges_keep_a_late_tail_when_edges_move():
    # the second edge comes 600 ps early, and the first pulse's tail reaches past it
    edges = np.array([5e-9, 14.4e-9, 24.4e-9])
    time, current = pulse_train([5e-9, 11.9e-9, 14.4e-9, 24.4e-9], [100e-12, 400e-12, 100e-12, 100e-12], 10e-6, 40e-9)
    charges = cycle_charges(time, current, edges, 2e-9, 10e-9)
    assert charges == pytest.approx([5e-15, 1e-15, 1e-15], rel=3e-2)
    assert charges.sum() == pytest.approx(7e-15, rel=2e-2)


def test_cycle_charges_refuse_garbled_edges():
    time, current = pulse_train([5e-9], [1e-10], 1e-6, 20e-9)
    with pytest.raises(MeasurementError):
        cycle_charges(time, current, [], 2e-9, 10e-9)
    with pytest.raises(MeasurementError):
        cycle_charges(time, current, [8e-9, 5e-9], 2e-9, 10e-9)
    with pytest.raises(MeasurementError):
        cycle_charges(time, current, [15e-9], 2e-9, 10e-9)


def decaying_step(before, after, ratio, cycles_before=6, cycles_after=14):
    """Charges that jump from before towards after, the remainder shrinking by ratio a cycle."""
    tail = after + (before - after) * ratio ** np.arange(1, cycles_after + 1)
    return np.concatenate([np.full(cycles_before, before), tail]), cycles_before


def test_settle_of_a_pump_without_memory_is_one_cycle():
    charges, step = decaying_step(-12e-15, 0.4e-15, 0.0)
    assert settle_cycles(charges, step) == 1


def test_settle_counts_an_exponential_tail():
    # remainders 0.5, 0.25, ..., 0.0156, so cycle 6 is the first within 2%
    charges, step = decaying_step(-12e-15, 0.4e-15, 0.5)
    assert settle_cycles(charges, step) == 6
    charges, step = decaying_step(14e-15, 0.4e-15, 0.5)
    assert settle_cycles(charges, step) == 6


def test_settle_counts_a_late_excursion():
    charges, step = decaying_step(-12e-15, 0.0, 0.0)
    charges[step + 3] = 1e-15
    assert settle_cycles(charges, step) == 5


def test_settle_refuses_a_run_still_moving():
    charges, step = decaying_step(-12e-15, 0.0, 0.8)
    with pytest.raises(MeasurementError):
        settle_cycles(charges, step)


def test_settle_refuses_garbled_input():
    charges, step = decaying_step(1e-15, 1e-15, 0.5)
    with pytest.raises(MeasurementError):
        settle_cycles(charges, step)
    with pytest.raises(MeasurementError):
        settle_cycles(charges[:step + 2], step)
    with pytest.raises(MeasurementError):
        settle_cycles(np.append(charges, np.nan), step)


def test_zero_and_gain_of_a_known_line():
    offsets = np.array([-150, -100, -50, -25, 0, 25, 50, 100, 150]) * 1e-12
    charges = 24e-6 * (offsets + 40e-12)
    zero, slope = zero_and_gain(offsets, charges, 100e-12)
    assert zero == pytest.approx(-40e-12, abs=1e-15)
    assert slope == pytest.approx(24e-6, rel=1e-9)


def test_zero_and_gain_use_only_the_span():
    offsets = np.array([-150, -50, 0, 50, 150]) * 1e-12
    charges = 30e-6 * (offsets - 20e-12)
    charges[0] = charges[-1] = 0.0
    zero, slope = zero_and_gain(offsets, charges, 100e-12)
    assert zero == pytest.approx(20e-12, abs=1e-15)
    assert slope == pytest.approx(30e-6, rel=1e-9)


def test_zero_and_gain_refuse_a_falling_or_short_line():
    offsets = np.array([-50, 0, 50]) * 1e-12
    with pytest.raises(MeasurementError):
        zero_and_gain(offsets, -offsets * 24e-6, 100e-12)
    with pytest.raises(MeasurementError):
        zero_and_gain(offsets, offsets * 24e-6, 30e-12)
    with pytest.raises(MeasurementError):
        zero_and_gain(offsets, offsets[:2], 100e-12)


def bench():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import pump
    return pump


def test_lowest_trim_is_where_the_law_saturates():
    from model.calibration import trim_code
    pump = bench()
    low = pump.lowest_trim()
    assert low == min(trim_code(count) for count in range(1, 2 ** 16))
    assert trim_code(2 * pump.calibration.K0 + 1) == low


def test_low_trim_figure_is_the_magnitude_at_the_lowest_trim():
    pump = bench()
    transfers = {0: {"zero": -134.6e-12, "slope": 6e-6}, 2: {"zero": 60e-12, "slope": 16e-6}}
    figures = pump.low_trim_figures(transfers, 0)
    assert figures["cp_zero_offset_low_trim_ps"] == pytest.approx(134.6)
    assert figures["cp_zero_offset_ps_t0"] == pytest.approx(-134.6)
    assert figures["cp_zero_offset_ps_t2"] == pytest.approx(60.0)
    assert pump.low_trim_figures(transfers, 2)["cp_zero_offset_low_trim_ps"] == pytest.approx(60.0)
    with pytest.raises(MeasurementError):
        pump.low_trim_figures(transfers, 1)
