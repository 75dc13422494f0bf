import numpy as np
import pytest

from hebe.measure import MeasurementError, crossings
from hebe.phases import check_frequency, cycle_spacings, worst_error

PERIOD = 1.25e-9
IDEAL = PERIOD / 8


def clock_edges(shifts=None, cycles=30, offset=0.0):
    """Edge times of eight phases at 800 MHz, each late by its shift in seconds."""
    shifts = np.zeros(8) if shifts is None else np.asarray(shifts, float)
    return [offset + k * IDEAL + shifts[k] + PERIOD * np.arange(cycles) for k in range(8)]


def test_equal_spacing_gives_zero():
    table = cycle_spacings(clock_edges(), 2e-9, 20, IDEAL)
    assert table.shape == (20, 8)
    assert worst_error({"rise": table}, IDEAL)[0] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("shift", [3e-12, -5e-12])
def test_one_phase_moved_gives_its_shift(shift):
    moved = np.zeros(8)
    moved[5] = shift
    table = cycle_spacings(clock_edges(moved), 2e-9, 20, IDEAL)
    assert table[:, 4] == pytest.approx(IDEAL + shift, abs=1e-16)
    assert table[:, 5] == pytest.approx(IDEAL - shift, abs=1e-16)
    distance, edge, _, first, spacing = worst_error({"rise": table}, IDEAL)
    assert distance == pytest.approx(abs(shift), rel=1e-6)
    assert first in (4, 5)
    assert spacing == pytest.approx(IDEAL + shift if first == 4 else IDEAL - shift, rel=1e-9)


def test_last_phase_closes_on_the_next_ph0_edge():
    moved = np.zeros(8)
    moved[7] = 4e-12
    table = cycle_spacings(clock_edges(moved), 2e-9, 20, IDEAL)
    assert table[:, 6] == pytest.approx(IDEAL + 4e-12, abs=1e-16)
    assert table[:, 7] == pytest.approx(IDEAL - 4e-12, abs=1e-16)


def square(edges_rise, width, step=1e-12, stop=40e-9, vdd=1.8):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in edges_rise:
        value[(time >= rise) & (time < rise + width)] = vdd
    return time, value


def test_rising_and_falling_edges_from_waveforms():
    # ph2 rises 4 ps late and falls 6 ps early, so the rising edges show 4 ps and the falling 6 ps
    rises = clock_edges(cycles=30, offset=0.3e-9)
    widths = np.full(8, PERIOD / 2)
    rises[2] = rises[2] + 4e-12
    widths[2] -= 10e-12
    waves = [square(rises[k], widths[k]) for k in range(8)]
    tables = {edge: cycle_spacings([crossings(t, v, 0.9, edge) for t, v in waves], 3e-9, 20, IDEAL)
              for edge in ("rise", "fall")}
    assert tables["rise"][:, 1] == pytest.approx(IDEAL + 4e-12, abs=0.6e-12)
    assert tables["fall"][:, 1] == pytest.approx(IDEAL - 6e-12, abs=0.6e-12)
    distance, edge, _, first, _ = worst_error(tables, IDEAL)
    assert edge == "fall" and first in (1, 2)
    assert distance == pytest.approx(6e-12, abs=0.6e-12)


def test_worst_is_taken_from_either_edge_in_either_order():
    small = np.full((20, 8), IDEAL)
    large = np.full((20, 8), IDEAL)
    small[3, 2] += 2e-12
    large[7, 6] -= 5e-12
    for tables in ({"rise": small, "fall": large}, {"rise": large, "fall": small}):
        distance, edge, cycle, first, spacing = worst_error(tables, IDEAL)
        assert distance == pytest.approx(5e-12, rel=1e-6)
        assert tables[edge] is large
        assert (cycle, first) == (7, 6)
        assert spacing == pytest.approx(IDEAL - 5e-12, rel=1e-9)


def test_worst_is_the_largest_cycle_not_the_mean():
    table = np.full((20, 8), IDEAL)
    table[11, 3] += 7e-12
    assert worst_error({"rise": table}, IDEAL)[0] == pytest.approx(7e-12, rel=1e-6)


def test_missing_or_garbled_phase_fails():
    edges = clock_edges()
    with pytest.raises(MeasurementError):
        cycle_spacings(edges[:3] + [np.array([])] + edges[4:], 2e-9, 20, IDEAL)
    with pytest.raises(MeasurementError):
        cycle_spacings(edges[:3] + edges[4:], 2e-9, 20, IDEAL)
    swapped = list(edges)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasurementError):
        cycle_spacings(swapped, 2e-9, 20, IDEAL)
    with pytest.raises(MeasurementError):
        cycle_spacings(edges[:5] + [edges[5][::-1]] + edges[6:], 2e-9, 20, IDEAL)
    with pytest.raises(MeasurementError):
        cycle_spacings(edges[:5] + [np.append(edges[5], np.nan)] + edges[6:], 2e-9, 20, IDEAL)
    with pytest.raises(MeasurementError):
        worst_error({}, IDEAL)
    with pytest.raises(MeasurementError):
        worst_error({"rise": np.full((20, 8), np.nan)}, IDEAL)


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        cycle_spacings(clock_edges(cycles=15), 2e-9, 20, IDEAL)
    # ph3 stops early, so the last cycles cannot close
    edges = clock_edges()
    edges[3] = edges[3][:18]
    with pytest.raises(MeasurementError):
        cycle_spacings(edges, 2e-9, 20, IDEAL)


def test_frequency_off_target_fails():
    check_frequency(800.3e6, 800e6, 5e-4)
    check_frequency(799.7e6, 800e6, 5e-4)
    with pytest.raises(MeasurementError):
        check_frequency(800.5e6, 800e6, 5e-4)
    with pytest.raises(MeasurementError):
        check_frequency(799.5e6, 800e6, 5e-4)
    with pytest.raises(MeasurementError):
        check_frequency(float("nan"), 800e6, 5e-4)
