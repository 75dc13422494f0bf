import numpy as np
import pytest

from hebe import ring
from hebe.measure import MeasurementError


def chirp_edges(start_hz, stop_hz, duration):
    """Rising edges of a clock whose frequency moves linearly from start_hz to stop_hz."""
    edges, time = [], 0.0
    while time < duration:
        edges.append(time)
        time += 1.0 / (start_hz + (stop_hz - start_hz) * time / duration)
    return np.array(edges)


def test_window_frequency_counts_cycles():
    edges = np.arange(0, 200) / 800e6
    assert ring.window_frequency(edges, 10e-9, 60e-9) == pytest.approx(800e6, rel=1e-9)
    edges = np.arange(0, 200) / 500e6
    assert ring.window_frequency(edges, 10e-9, 60e-9) == pytest.approx(500e6, rel=1e-9)


def test_window_frequency_refuses_short_or_garbled_input():
    edges = np.arange(0, 200) / 800e6
    with pytest.raises(MeasurementError):
        ring.window_frequency(edges, 10e-9, 15e-9)
    with pytest.raises(MeasurementError):
        ring.window_frequency(edges, 60e-9, 10e-9)
    with pytest.raises(MeasurementError):
        ring.window_frequency(edges[::-1], 10e-9, 60e-9)
    with pytest.raises(MeasurementError):
        ring.window_frequency(np.append(edges, np.nan), 10e-9, 60e-9)
    with pytest.raises(MeasurementError):
        ring.window_frequency([], 10e-9, 60e-9)


def test_drift_has_the_sign_and_size_of_a_known_chirp():
    rising = chirp_edges(800e6, 804e6, 3.2e-6)
    falling = chirp_edges(804e6, 800e6, 3.2e-6)
    # windows centred near 0.125 and 2.975 us see 800.16 and 803.72 MHz
    assert ring.drift_pct(rising, 0.1e-6, 3.0e-6, 50e-9) == pytest.approx(0.445, abs=0.01)
    assert ring.drift_pct(falling, 0.1e-6, 3.0e-6, 50e-9) == pytest.approx(-0.443, abs=0.01)
    steady = np.arange(0, 2600) / 800e6
    assert ring.drift_pct(steady, 0.1e-6, 3.0e-6, 50e-9) == pytest.approx(0.0, abs=1e-9)


def test_drift_refuses_overlapping_windows_and_missing_edges():
    steady = np.arange(0, 2600) / 800e6
    with pytest.raises(MeasurementError):
        ring.drift_pct(steady, 0.1e-6, 0.15e-6, 50e-9)
    with pytest.raises(MeasurementError):
        ring.drift_pct(steady[:1000], 0.1e-6, 3.0e-6, 50e-9)


def test_worst_drift_takes_the_largest_magnitude_in_either_order():
    assert ring.worst_drift_pct({"start": 0.01, "change": -0.03}) == ("change", pytest.approx(0.03))
    assert ring.worst_drift_pct({"change": -0.03, "start": 0.01}) == ("change", pytest.approx(0.03))
    assert ring.worst_drift_pct({"start": 0.04, "change": -0.03}) == ("start", pytest.approx(0.04))
    with pytest.raises(MeasurementError):
        ring.worst_drift_pct({})
    with pytest.raises(MeasurementError):
        ring.worst_drift_pct({"start": float("nan")})


def test_code_overlap_of_known_bands():
    low = [400.0, 500.0, 600.0]
    high = [600.0, 700.0, 800.0]
    assert ring.code_overlap_pct(low, high) == pytest.approx(50.0)
    # a gap between bands 1 and 2, either way round the narrower span
    assert ring.code_overlap_pct([400.0, 500.0, 750.0], [600.0, 700.0, 850.0]) == pytest.approx(-50.0)
    assert ring.code_overlap_pct([400.0, 450.0, 600.0], [600.0, 500.0, 800.0]) == pytest.approx(-200.0)


def test_code_overlap_scores_a_reversed_step_as_a_gap():
    # band 1 below band 0, as with two bank bits swapped
    assert ring.code_overlap_pct([500.0, 450.0, 600.0], [700.0, 650.0, 800.0]) == pytest.approx(-25.0)
    assert ring.code_overlap_pct([450.0, 500.0, 480.0], [650.0, 700.0, 680.0]) == pytest.approx(-10.0)


def test_code_overlap_refuses_garbled_bands():
    with pytest.raises(MeasurementError):
        ring.code_overlap_pct([400.0], [600.0])
    with pytest.raises(MeasurementError):
        ring.code_overlap_pct([400.0, 500.0], [600.0])
    with pytest.raises(MeasurementError):
        ring.code_overlap_pct([400.0, float("nan")], [600.0, 700.0])
    with pytest.raises(MeasurementError):
        ring.code_overlap_pct([400.0, 500.0], [600.0, 450.0])


def successive_approximation(frequencies, target):
    code = 0
    for bit in (8, 4, 2, 1):
        if frequencies[code | bit] <= target:
            code |= bit
    if code == 15:
        return code
    return code if abs(frequencies[code] - target) <= abs(frequencies[code + 1] - target) else code + 1


def searched(frequencies, target):
    calls = []

    def measure_codes(codes):
        calls.append(list(codes))
        return [frequencies[code] for code in codes]

    return ring.band_for_target(measure_codes, target), calls


def test_band_search_of_a_known_bank():
    # bands 12 and 13 run at 769.2 and 808.1 MHz
    frequencies = 1e12 / (2050.0 - 62.5 * np.arange(16))
    assert searched(frequencies, 800e6) == (13, [[8, 15], [12, 13]])
    assert searched(frequencies, 780e6) == (12, [[8, 15], [12, 13]])
    assert searched(frequencies, 2e9) == (15, [[8, 15]])
    assert searched(frequencies, 400e6) == (0, [[8, 15], [0, 1]])


def test_band_search_equals_successive_approximation_on_rising_banks():
    rng = np.random.default_rng(7)
    for _ in range(2000):
        first = rng.uniform(1000.0, 4000.0)
        slope = rng.uniform(0.01, 0.045) * first
        bend = rng.uniform(-0.4, 0.4) * slope
        period = first - slope * np.arange(16) + bend * np.arange(16) ** 2 / 15
        frequencies = 1e12 / period
        assert np.all(np.diff(frequencies) > 0)
        target = rng.uniform(0.8 * frequencies[0], 1.2 * frequencies[15])
        band, calls = searched(frequencies, target)
        assert band == successive_approximation(frequencies, target)
        assert sum(len(codes) for codes in calls) <= 7


def test_band_search_refuses_garbled_frequencies():
    with pytest.raises(MeasurementError):
        ring.band_for_target(lambda codes: [800e6] * len(codes), 700e6)
    with pytest.raises(MeasurementError):
        ring.band_for_target(lambda codes: [float("nan")] * len(codes), 800e6)
    with pytest.raises(MeasurementError):
        ring.band_for_target(lambda codes: [700e6], 800e6)
    with pytest.raises(MeasurementError):
        ring.band_for_target(lambda codes: [1.0] * len(codes), 800e6, first=(3, 3))
