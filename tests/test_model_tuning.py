import numpy as np
import pytest

from hebe.measure import MeasurementError
from hebe.tuning import edge_delay, plateaus, preset_tau
from model.filter import Filter

R1, C1, C2 = 11.5e3, 26.8e-12, 1.8e-12


def stepped_ring(frequencies, volts, length=20e-9, step=1e-12):
    time = np.arange(0.0, length * len(frequencies), step)
    index = np.minimum((time // length).astype(int), len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * step
    starts = length * np.arange(len(frequencies) + 1)
    return time, np.sin(2 * np.pi * phase), np.asarray(volts)[index], starts


@pytest.mark.parametrize("frequencies, volts", [([700e6, 900e6], [0.5, 0.9]), ([900e6, 700e6], [0.9, 0.5])])
def test_plateaus_known_frequencies_in_both_orders(frequencies, volts):
    time, ring, vctrl, starts = stepped_ring(frequencies, volts)
    result = plateaus(time, ring, vctrl, starts, settle=3e-9, least_edges=6)
    assert [v for v, _ in result] == pytest.approx(volts)
    assert [f for _, f in result] == pytest.approx(frequencies, rel=1e-4)


def test_plateaus_refuse_too_few_edges_and_a_short_run():
    time, ring, vctrl, starts = stepped_ring([300e6, 900e6], [0.5, 0.9])
    with pytest.raises(MeasurementError, match="ring edges"):
        plateaus(time, ring, vctrl, starts, settle=3e-9, least_edges=8)
    with pytest.raises(MeasurementError, match="before the last plateau"):
        plateaus(time, ring, vctrl, np.append(starts, 60e-9), settle=3e-9, least_edges=3)
    with pytest.raises(MeasurementError):
        plateaus(time, ring[:-1], vctrl, starts, settle=3e-9, least_edges=3)


@pytest.mark.parametrize("start, tap", [(0.54, 1.15), (1.15, 0.54)])
def test_preset_tau_recovers_the_time_constant(start, tap):
    time = np.linspace(0, 400e-9, 801)
    vctrl = Filter(R1, C1, C2, 40e-9).preset(start, start, 0.0, tap)(time)[0]
    assert preset_tau(time, vctrl, tap, R1, C1, C2) == pytest.approx(40e-9, rel=1e-3)


def test_preset_tau_refuses_a_start_at_the_tap_or_a_foreign_waveform():
    time = np.linspace(0, 400e-9, 801)
    with pytest.raises(MeasurementError, match="within 50 mV"):
        preset_tau(time, np.full(time.size, 0.84), 0.85, R1, C1, C2)
    ramp = np.interp(time, [0, 300e-9, 400e-9], [0.54, 1.15, 1.15])
    with pytest.raises(MeasurementError, match="does not follow"):
        preset_tau(time, ramp, 1.15, R1, C1, C2)


def test_edge_delay_from_the_latest_clock_edge():
    clock = 1.25e-9 * np.arange(40)
    output = 10e-9 * np.arange(1, 5) + 0.3e-9
    assert edge_delay(clock, output) == pytest.approx(0.3e-9)
    assert edge_delay(clock + 0.2e-9, output) == pytest.approx(0.1e-9)
    with pytest.raises(MeasurementError):
        edge_delay(clock, output[:1])
