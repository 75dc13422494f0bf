import math

import numpy as np
import pytest

from hebe import isf
from hebe.isf import IsfError

PERIOD = 1.25e-9


def sine_isf(phases, offset=0.2, amplitude=0.8):
    return offset + amplitude * np.sin(2 * np.pi * phases)


def test_gamma_figures_of_a_sine():
    phases = np.arange(32) / 32
    rms, dc = isf.gamma_figures(phases, sine_isf(phases))
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2), rel=1e-9)
    assert dc == pytest.approx(0.2, abs=1e-12)


def test_gamma_figures_on_uneven_phases_in_any_order():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 200))
    order = np.random.default_rng(4).permutation(phases.size)
    rms, dc = isf.gamma_figures(phases[order], sine_isf(phases[order], -0.1, 0.5))
    assert rms == pytest.approx(math.sqrt(0.01 + 0.125), rel=2e-3)
    assert dc == pytest.approx(-0.1, abs=2e-3)


def test_kicks_give_back_the_isf_with_its_sign():
    qmax, charge = 200e-15, 4e-15
    gamma = lambda x: 0.3 + np.cos(2 * np.pi * x)  # noqa: E731
    kicks = 10 * PERIOD + np.arange(24) * 5 * PERIOD + np.arange(24) / 24 * PERIOD + 0.013e-9

    # a positive ISF advances the later edges
    edges, offset, time = [], 0.0, 0.0
    for cycle in range(140):
        time = cycle * PERIOD + offset
        edges.append(time)
        for kick in kicks:
            if time < kick <= time + PERIOD:
                offset -= gamma((kick - time) / PERIOD) * charge / qmax * PERIOD / (2 * np.pi)
    edges = np.array(edges)

    shifts = isf.kick_shifts(edges, PERIOD, kicks, 2 * PERIOD, 2 * PERIOD)
    phases = isf.kick_phases(kicks, edges, PERIOD)
    found = isf.sensitivity(shifts, PERIOD, charge) * qmax
    assert found == pytest.approx(gamma(phases), abs=1e-9)
    assert phases[0] == pytest.approx(0.013e-9 / PERIOD, abs=1e-6)


def test_kick_reading_refuses_missing_edges():
    edges = np.arange(20) * PERIOD
    with pytest.raises(IsfError):
        isf.kick_shifts(edges, PERIOD, [18.5 * PERIOD], 2 * PERIOD, 2 * PERIOD)
    with pytest.raises(IsfError):
        isf.crossing_residuals(np.delete(edges, 7), PERIOD)
    with pytest.raises(IsfError):
        isf.kick_phases([30 * PERIOD], edges, PERIOD)
    with pytest.raises(IsfError):
        isf.sensitivity([1e-12], PERIOD, 0.0)


def test_white_current_gives_the_textbook_phase_noise():
    # L(df) = Gamma_rms^2 (i_n^2 / df) / (2 qmax^2 (2 pi df)^2) for single-sided i_n^2 / df
    phases = np.arange(40) / 40
    gamma = 0.5 * math.sqrt(2) * np.sin(2 * np.pi * phases)
    qmax, density = 100e-15, 4 * isf.BOLTZMANN * 300 * 1e-3
    bias_phases = np.arange(16) / 16
    white = isf.white_phase_coefficient(phases, gamma / qmax, bias_phases, np.full(16, density))
    textbook = 0.5 ** 2 * density / (2 * qmax ** 2 * (2 * math.pi * 1e6) ** 2)
    assert isf.single_sideband_dbc(white, 0.0, 1e6) == pytest.approx(10 * math.log10(textbook), abs=1e-6)
    assert isf.single_sideband_dbc(white, 0.0, 1e6) == pytest.approx(-112.80, abs=0.01)


def test_cyclostationary_weight_follows_the_noise():
    # noise only in the first half, where the ISF is 1; none where it is 3
    phases = (np.arange(64) + 0.5) / 64
    gamma = np.where(phases < 0.5, 1.0, 3.0)
    bias_phases = (np.arange(64) + 0.5) / 64
    density = np.where(bias_phases < 0.5, 2e-22, 0.0)
    white = isf.white_phase_coefficient(phases, gamma, bias_phases, density)
    assert white == pytest.approx(0.5 * 2e-22 / (2 * math.pi) ** 2, rel=0.05)
    rms, dc = isf.effective_gamma(phases, gamma, bias_phases, density)
    assert rms == pytest.approx(math.sqrt(0.5), rel=0.05)
    assert dc == pytest.approx(0.5, rel=0.05)


def test_flicker_of_separate_devices_adds_in_power():
    # pull-up noisy where the ISF is +1, pull-down where it is -1: lumped they would cancel
    phases = (np.arange(64) + 0.5) / 64
    sensitivity = np.where(phases < 0.5, 1.0, -1.0)
    up = np.where(phases < 0.5, 4e-16, 0.0)
    down = np.where(phases < 0.5, 0.0, 4e-16)
    flicker = isf.flicker_phase_coefficient(phases, sensitivity, phases, {"up": up, "down": down})
    expected = 2 * (0.5 * math.sqrt(4e-16)) ** 2 / (2 * math.pi) ** 2
    assert flicker == pytest.approx(expected, rel=1e-6)
    assert flicker > 1e3 * isf.flicker_phase_coefficient(phases, sensitivity, phases, {"both": up + down})


def synthetic_table(white=1e-22, flicker=1e-15, garble=None):
    frequency = np.logspace(4, 10, 31)
    thermal_n, flicker_n = 0.75 * white, flicker
    thermal_p = 0.25 * white
    vectors = {
        "frequency": frequency,
        "onoise.m.x1.mn.id": np.full(31, math.sqrt(thermal_n)),
        "onoise.m.x1.mn.1overf": np.sqrt(flicker_n / frequency),
        "onoise.m.x1.mn": np.sqrt(thermal_n + flicker_n / frequency),
        "onoise.m.x1.mp.id": np.full(31, math.sqrt(thermal_p)),
        "onoise.m.x1.mp.1overf": np.zeros(31),
        "onoise.m.x1.mp": np.full(31, math.sqrt(thermal_p)),
        "onoise.r.x1.rd": np.full(31, 1e-30),
    }
    vectors["onoise_spectrum"] = np.sqrt(white + flicker / frequency + 1e-60)
    if garble:
        garble(vectors)
    return vectors


def test_noise_table_splits_thermal_and_flicker():
    table = isf.noise_table(synthetic_table())
    assert table.devices() == ["m.x1.mn", "m.x1.mp", "r.x1.rd"]
    assert isf.white_level(table.frequency, table.thermal["m.x1.mn"], (1e8, 3e9)) == pytest.approx(0.75e-22)
    assert isf.white_level(table.frequency, table.thermal["m.x1.mp"], (1e8, 3e9)) == pytest.approx(0.25e-22)
    assert isf.flicker_coefficient(table.frequency, table.flicker["m.x1.mn"], (1e5, 5e7)) == pytest.approx(1e-15)
    assert isf.flicker_coefficient(table.frequency, table.flicker["m.x1.mp"], (1e5, 5e7)) == 0.0


def test_flicker_corner_is_fitted_back():
    table = isf.noise_table(synthetic_table(white=2e-22, flicker=2e-15))
    white, flicker = isf.fit_white_flicker(table.frequency, table.total(), (1e4, 1e10))
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert flicker == pytest.approx(2e-15, rel=1e-3)
    assert isf.flicker_corner(white, flicker) == pytest.approx(1e7, rel=2e-3)


@pytest.mark.parametrize("garble", [
    lambda v: v.pop("frequency"),
    lambda v: v.pop("onoise_spectrum"),
    lambda v: v.__setitem__("onoise.m.x1.mn.id", np.full(31, np.nan)),
    lambda v: v.__setitem__("onoise.m.x1.mn.1overf", v["onoise.m.x1.mn.1overf"][:-1]),
    lambda v: v.__setitem__("onoise.m.x1.mn.id", 2 * v["onoise.m.x1.mn.id"]),
    lambda v: v.__setitem__("onoise_spectrum", 3 * v["onoise_spectrum"]),
    lambda v: v.__setitem__("frequency", v["frequency"][::-1]),
    lambda v: [v.pop(key) for key in list(v) if key.startswith("onoise.")],
])
def test_garbled_noise_table_fails(garble):
    with pytest.raises(IsfError):
        isf.noise_table(synthetic_table(garble=garble))


def test_fits_refuse_empty_bands_and_negative_parts():
    frequency = np.logspace(4, 10, 31)
    with pytest.raises(IsfError):
        isf.white_level(frequency, np.ones(31), (1e11, 1e12))
    with pytest.raises(IsfError):
        isf.fit_white_flicker(frequency, 1e-20 - 1e-24 * frequency ** 0.5, (1e4, 1e10))
    with pytest.raises(IsfError):
        isf.flicker_coefficient(frequency, np.where(frequency < 1e6, 0.0, 1.0), (1e4, 1e10))


def test_free_running_jitter_and_corner():
    white, flicker = 62.0, 3.6e8
    expected = math.sqrt(white * (1 / 1e5 - 1 / 5e7) + flicker * (1 / 1e5 ** 2 - 1 / 5e7 ** 2) / 2)
    assert isf.free_running_jitter(white, flicker, 8e8, 1e5, 5e7) == pytest.approx(expected / (2 * math.pi * 8e8))
    assert isf.flicker_corner(white, flicker) == pytest.approx(3.6e8 / 62)
    with pytest.raises(IsfError):
        isf.free_running_jitter(white, flicker, 8e8, 5e7, 1e5)
    with pytest.raises(IsfError):
        isf.single_sideband_dbc(0.0, 0.0, 1e6)


def test_charge_swing_of_a_constant_capacitance():
    volts = np.array([0.9, 1.8, 1.2, 0.0, 0.3])
    assert isf.charge_swing(volts, np.full(5, 100e-15)) == pytest.approx(180e-15)
    with pytest.raises(IsfError):
        isf.charge_swing(np.full(5, 0.9), np.full(5, 100e-15))


def test_edge_time_psd():
    # 10 fF slewing at 10 V/ns over 0.9 V: window 90 ps, current 100 uA
    white, flicker = isf.edge_time_psd(1e-23, 1e-16, 10e-15, 1e10, 0.9, 1e8)
    sigma2 = 1e-23 * 90e-12 / 2 / 100e-6 ** 2
    assert white == pytest.approx(2 * sigma2 / 1e8)
    assert flicker == pytest.approx(1e-16 * (90e-12 / 100e-6) ** 2)
    with pytest.raises(IsfError):
        isf.edge_time_psd(1e-23, 1e-16, 10e-15, 0.0, 0.9, 1e8)
    with pytest.raises(IsfError):
        isf.edge_time_psd(float("nan"), 1e-16, 10e-15, 1e10, 0.9, 1e8)
