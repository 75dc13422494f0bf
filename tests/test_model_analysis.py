import numpy as np
import pytest

from model import ModelError, analysis, compare, load_params
from model.calibration import calibrate_all
from model.params import parse_params
from test_model import SYNTHETIC, straight

KVCO = 400e6
MODULUS = 8


def second_order(icp=10e-6, delay=0.0):
    """A type-II loop with C2 negligible: G = K (1 + s tz) / s^2, K = Icp Kvco / (N C1)."""
    values = straight(kvco=KVCO)
    values["filter"]["c2_f"] = values["filter"]["c1_f"] * 1e-5
    values["pump"].update(unit_up_a=icp, unit_dn_a=icp)
    values["loop"]["sampling_delay_s"] = delay
    params = parse_params(values)
    gain = icp * KVCO / (MODULUS * (params.c1 + params.c2))
    return params, gain, params.r1 * params.c1


def test_bandwidth_matches_the_closed_form():
    params, gain, zero = second_order()
    natural = np.sqrt(gain)
    damping = zero * natural / 2
    spread = 1 + 2 * damping ** 2
    expected = natural * np.sqrt(spread + np.sqrt(spread ** 2 + 1)) / (2 * np.pi)
    figures = analysis.loop_figures(params, band=10, trim=0, modulus=MODULUS)
    assert figures["kvco_hz_per_v"] == pytest.approx(KVCO, rel=1e-6)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("delay", [0.0, 5e-9])
def test_phase_margin_matches_the_closed_form(delay):
    params, gain, zero = second_order(icp=20e-6, delay=delay)
    crossing = np.sqrt((gain ** 2 * zero ** 2 + np.sqrt(gain ** 4 * zero ** 4 + 4 * gain ** 2)) / 2)
    expected = np.degrees(np.arctan(crossing * zero) - crossing * delay)
    figures = analysis.loop_figures(params, band=10, trim=0, modulus=MODULUS)
    assert figures["crossover_hz"] == pytest.approx(crossing / (2 * np.pi), rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.05)


def test_more_pump_current_widens_the_loop():
    params = load_params(SYNTHETIC)
    narrow = analysis.loop_figures(params, 10, 1, MODULUS)["bandwidth_hz"]
    wide = analysis.loop_figures(params, 10, 3, MODULUS)["bandwidth_hz"]
    assert wide > 1.5 * narrow


def test_step_response_matches_the_closed_form():
    params, gain, zero = second_order()
    natural = np.sqrt(gain)
    damping = zero * natural / 2
    assert 0.5 < damping < 0.9
    step = 100e-12
    response = compare.step_response(params, band=10, trim=0, modulus=MODULUS, step=step, cycles=120)

    time = 10e-9 * np.arange(response.size)
    ringing = natural * np.sqrt(1 - damping ** 2)
    expected = -step * np.exp(-damping * natural * time) * (
        np.cos(ringing * time) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * time))
    assert response[0] == pytest.approx(-step, abs=1e-12)
    assert np.max(np.abs(response - expected)) < 0.03 * step
    assert np.min(expected) < -0.9 * step and np.max(expected) > 0.05 * step


def test_relock_on_synthetic_curves():
    params = load_params(SYNTHETIC)
    results = calibrate_all(params)
    time, final = analysis.relock(params, results)
    assert 0.4e-6 < time < 4e-6
    assert abs(final) < 1e-12


def test_relock_refuses_a_failed_rate():
    params = load_params(SYNTHETIC)
    results = calibrate_all(params)
    results[8].failed = True
    with pytest.raises(ModelError, match="N = 8"):
        analysis.relock(params, results)


def test_error_pct_known_answer_in_both_orders():
    transistor = np.array([-100e-12, -60e-12, -20e-12, 5e-12])
    model = np.array([-100e-12, -52e-12, -23e-12, 4e-12])
    assert compare.error_pct(transistor, model, 100e-12) == pytest.approx(8.0)
    assert compare.error_pct(model, transistor, -100e-12) == pytest.approx(8.0)


@pytest.mark.parametrize("transistor, model, step", [
    ([1e-12, 2e-12], [1e-12], 100e-12),
    ([1e-12, np.nan], [1e-12, 2e-12], 100e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([], [], 100e-12),
])
def test_error_pct_refuses_bad_input(transistor, model, step):
    with pytest.raises(ModelError):
        compare.error_pct(transistor, model, step)


@pytest.mark.parametrize("offset", [-20e-12, 3.4e-12])
def test_step_response_from_either_sign_of_zero_offset(offset):
    values = second_order()[0].tables
    values["pump"]["zero_offset_s"] = offset
    response = compare.step_response(parse_params(values), band=10, trim=0, modulus=MODULUS, cycles=40)
    reference = compare.step_response(second_order()[0], band=10, trim=0, modulus=MODULUS, cycles=40)
    assert np.all(np.isfinite(response))
    assert np.max(np.abs(response - reference)) < 1e-12


def test_step_response_moves_in_the_first_cycle_after_the_step():
    params, gain, zero = second_order()
    natural = np.sqrt(gain)
    damping = zero * natural / 2
    step = 100e-12
    response = compare.step_response(params, band=10, trim=0, modulus=MODULUS, step=step, cycles=40)
    time = 10e-9 * np.arange(response.size)
    ringing = natural * np.sqrt(1 - damping ** 2)
    expected = -step * np.exp(-damping * natural * time) * (
        np.cos(ringing * time) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * time))
    late = np.concatenate([expected[:1], expected[:-1]])
    assert response[1] - response[0] > 0.05 * step
    assert compare.error_pct(late, response, step) > 3 * compare.error_pct(expected, response, step)


@pytest.mark.parametrize("split", [0.0, 2e-9, 5e-9])
def test_pump_delay_adds_to_the_sampling_delay(split):
    values = second_order(icp=20e-6, delay=5e-9 - split)[0].tables
    values["pump"]["delay_s"] = split
    figures = analysis.loop_figures(parse_params(values), band=10, trim=0, modulus=MODULUS)
    reference = analysis.loop_figures(second_order(icp=20e-6, delay=5e-9)[0], band=10, trim=0, modulus=MODULUS)
    assert figures["phase_margin_deg"] == pytest.approx(reference["phase_margin_deg"], abs=1e-9)


# quiet start

def overdamped(damping=1.5):
    """The second-order loop with enough pump current for two real poles."""
    _, _, zero = second_order()
    gain = (2 * damping / zero) ** 2
    params, _, _ = second_order(icp=gain * MODULUS * load_params(SYNTHETIC).c1 / KVCO)
    return params, gain, zero


def test_quiet_start_lies_on_the_fast_pole():
    params, gain, zero = overdamped()
    fast = (-gain * zero - np.sqrt((gain * zero) ** 2 - 4 * gain)) / 2
    vctrl = params.bands[10].control_for(800e6)
    phase_error = -300e-12
    vzero, settled = compare.quiet_start(params, 10, 0, MODULUS, vctrl, phase_error)
    expected = params.icp(0) * phase_error / (params.ref_period * params.c1 * fast)
    assert vzero - vctrl == pytest.approx(expected, rel=0.1)
    assert abs(settled) < 1e-12


@pytest.mark.parametrize("phase_error", [-300e-12, 250e-12])
def test_quiet_start_leaves_no_slow_tail(phase_error):
    params, _, _ = overdamped()
    vctrl = params.bands[10].control_for(800e6)
    vzero, settled = compare.quiet_start(params, 10, 0, MODULUS, vctrl, phase_error)
    quiet = compare.started_offsets(params, 10, 0, MODULUS, vctrl, vzero, settled + phase_error, 21)
    plain = compare.started_offsets(params, 10, 0, MODULUS, vctrl, vctrl, settled + phase_error, 21)
    assert quiet[0] - settled == pytest.approx(phase_error, abs=1e-12)
    assert abs(quiet[20] - settled) < 0.01 * abs(phase_error)
    assert abs(plain[20] - settled) > 0.05 * abs(phase_error)


@pytest.mark.parametrize("phase_error", [3e-9, -2.6e-9, float("nan")])
def test_quiet_start_refuses_a_phase_error_past_a_quarter_period(phase_error):
    params, _, _ = overdamped()
    vctrl = params.bands[10].control_for(800e6)
    with pytest.raises(ModelError, match="quarter"):
        compare.quiet_start(params, 10, 0, MODULUS, vctrl, phase_error)
