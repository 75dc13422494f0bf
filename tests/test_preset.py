import numpy as np
import pytest

from hebe import preset
from hebe.measure import MeasurementError


def exponential(time, start, initial, final, tau):
    after = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-after / tau)


def test_settling_of_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    wave = exponential(time, 0.5e-6, 0.54, 1.15, 50e-9)
    expected = 50e-9 * np.log(0.61 / 2e-3)
    assert preset.settling_time(time, wave, 1.15, 0.5e-6, 2e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_falling_and_slower_step():
    time = np.linspace(0, 2e-6, 20001)
    fast = exponential(time, 0.2e-6, 1.15, 0.54, 40e-9)
    slow = exponential(time, 0.2e-6, 1.15, 0.54, 80e-9)
    fast_time = preset.settling_time(time, fast, 0.54, 0.2e-6, 2e-6)
    slow_time = preset.settling_time(time, slow, 0.54, 0.2e-6, 2e-6)
    assert slow_time == pytest.approx(2 * fast_time, rel=1e-3)
    assert max(fast_time, slow_time) == slow_time


def test_settling_counts_the_last_exit_from_the_band():
    time = np.linspace(0, 1e-6, 10001)
    wave = 1.0 + 0.01 * (time < 0.3e-6)
    wave[(time > 0.6e-6) & (time < 0.7e-6)] = 1.005
    assert preset.settling_time(time, wave, 1.0, 0.1e-6, 1e-6) == pytest.approx(0.6e-6, abs=2e-10)


def test_settling_refuses_an_unsettled_or_missing_window():
    time = np.linspace(0, 1e-6, 1001)
    wave = exponential(time, 0.0, 0.5, 1.0, 1e-6)
    with pytest.raises(MeasurementError):
        preset.settling_time(time, wave, 1.0, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        preset.settling_time(time, np.ones_like(time), 1.0, 0.5e-6, 2e-6)
    with pytest.raises(MeasurementError):
        preset.settling_time(time, np.ones_like(time), 1.0, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasurementError):
        preset.settling_time(time[:5], np.ones(4), 1.0, 0.0, 1e-9)


def filter_admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def test_filter_fit_recovers_known_values():
    frequency = np.logspace(4, 8, 81)
    values = preset.fit_filter(frequency, filter_admittance(frequency, 11.9e3, 26.7e-12, 1.78e-12))
    assert values["r1_ohm"] == pytest.approx(11.9e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(26.7e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(1.78e-12, rel=1e-6)
    assert values["residual"] < 1e-6


def test_filter_fit_keeps_the_capacitors_apart():
    frequency = np.logspace(4, 8, 81)
    values = preset.fit_filter(frequency, filter_admittance(frequency, 5e3, 2e-12, 20e-12))
    assert values["c1_f"] == pytest.approx(2e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(20e-12, rel=1e-6)
    assert values["r1_ohm"] == pytest.approx(5e3, rel=1e-6)


def test_filter_fit_refuses_garbled_input():
    frequency = np.logspace(4, 8, 81)
    good = filter_admittance(frequency, 11.9e3, 26.7e-12, 1.78e-12)
    with pytest.raises(MeasurementError):
        preset.fit_filter(frequency[:-1], good)
    with pytest.raises(MeasurementError):
        preset.fit_filter(frequency, np.where(frequency > 1e6, np.nan, good))
    with pytest.raises(MeasurementError):
        preset.fit_filter(frequency, 1 / 1e3 * np.ones_like(good))


def test_tail_time_constant_of_known_exponentials():
    time = np.linspace(0, 2e-6, 40001)
    for tau in (45e-9, 90e-9):
        wave = exponential(time, 0.2e-6, 1.15, 0.54, tau)
        assert preset.tail_time_constant(time, wave, 0.54, 0.2e-6, 2e-6) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(MeasurementError):
        preset.tail_time_constant(time, wave, 0.54, 0.2e-6, 2e-6, upper=1e-3, lower=2e-3)
