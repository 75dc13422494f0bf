import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import Loop, ModelError, load_params
from model.filter import Filter
from model.loop import detector_offsets
from model.params import parse_params

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "model_params.toml"
R1, C1, C2, TAU = 11.9e3, 26.7e-12, 1.78e-12, 45e-9


def tables():
    return tomllib.loads(SYNTHETIC.read_text())


def straight(kvco=400e6, centre=800e6, spacing=0.05):
    """Parameter tables with straight tuning curves, band 10 at centre on vc_mid."""
    result = tables()
    volts = result["oscillator"]["band0"]["vctrl_v"]
    mid = result["ladder"]["vc_mid"]
    for band in range(16):
        start = centre * (1 + spacing) ** (band - 10)
        result["oscillator"][f"band{band}"] = {
            "vctrl_v": volts, "frequency_hz": [start + kvco * (v - mid) for v in volts]}
    return result


def locked_offsets(loop, first, cycles, period=10e-9, step=0.0):
    edges = first + period * np.arange(cycles) + step
    divs = loop.run_until(edges[-1] + period / 2, edges)
    return edges, detector_offsets(edges, divs, period)


# parameter file

def test_synthetic_file_loads():
    params = load_params(SYNTHETIC)
    assert len(params.bands) == 16
    assert params.ladder["mid"] == pytest.approx(0.846)
    assert params.icp(3) == pytest.approx(20e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        load_params(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(SYNTHETIC.read_text()[:700] + "\nunit_up_a = = 5e-6\n")
    with pytest.raises(ModelError, match="not valid TOML"):
        load_params(path)


def test_cut_file_names_the_missing_key(tmp_path):
    path = tmp_path / "cut.toml"
    text = SYNTHETIC.read_text()
    path.write_text(text[:text.index("[filter]")])
    with pytest.raises(ModelError, match="filter.r1_ohm"):
        load_params(path)


@pytest.mark.parametrize("section, key, value, words", [
    ("pump", "idle_a", None, "missing key pump.idle_a"),
    ("pump", "unit_up_a", "5e-6", "pump.unit_up_a must be a finite number"),
    ("detector", "reset_s", True, "detector.reset_s must be a finite number"),
    ("filter", "c1_f", -1e-12, "filter.c1_f must be positive"),
    ("ladder", "vc_ml", 0.3, "ladder taps must rise"),
])
def test_bad_keys_fail(section, key, value, words):
    bad = tables()
    if value is None:
        del bad[section][key]
    else:
        bad[section][key] = value
    with pytest.raises(ModelError, match=words):
        parse_params(bad)


def test_non_monotonic_curve_fails():
    bad = tables()
    hertz = bad["oscillator"]["band3"]["frequency_hz"]
    hertz[3], hertz[4] = hertz[4], hertz[3]
    with pytest.raises(ModelError, match="oscillator.band3.frequency_hz"):
        parse_params(bad)


def test_curve_with_too_few_points_or_a_missing_band_fails():
    bad = tables()
    for key in ("vctrl_v", "frequency_hz"):
        bad["oscillator"]["band5"][key] = bad["oscillator"]["band5"][key][:4]
    with pytest.raises(ModelError, match="oscillator.band5.vctrl_v holds 4 points"):
        parse_params(bad)
    bad = tables()
    del bad["oscillator"]["band15"]
    with pytest.raises(ModelError, match="oscillator.band15"):
        parse_params(bad)


def test_tuning_is_monotonic_between_points_and_straight_outside():
    params = load_params(SYNTHETIC)
    curve = params.bands[7]
    volts = np.linspace(curve.volts[0], curve.volts[-1], 400)
    assert np.all(np.diff(curve.frequency(volts)) > 0)
    assert curve.frequency(curve.volts) == pytest.approx(curve.hertz)
    below = curve.volts[0] - 0.1
    assert curve.frequency(below) == pytest.approx(curve.hertz[0] - 0.1 * curve.slope(curve.volts[0]))
    assert curve.control_for(float(curve.frequency(0.9))) == pytest.approx(0.9, abs=1e-9)


# filter

def integrated(rhs, start, span):
    solution = solve_ivp(rhs, (0, span), start, method="Radau", rtol=1e-11, atol=1e-14, dense_output=True)
    return solution.sol


@pytest.mark.parametrize("current", [25e-6, -40e-6, 0.0])
def test_free_filter_matches_integration(current):
    model = Filter(R1, C1, C2, TAU)
    state = model.free(0.9, 0.8, current)

    def rhs(_, x):
        through = (x[0] - x[1]) / R1
        return [(current - through) / C2, through / C1]

    reference = integrated(rhs, [0.9, 0.8], 400e-9)
    for time in (1e-9, 20e-9, 150e-9, 400e-9):
        assert np.array(state(time)) == pytest.approx(reference(time), abs=1e-7)


def test_preset_filter_matches_integration():
    model = Filter(R1, C1, C2, TAU)
    tap, current = 0.846, 3e-6
    state = model.preset(0.5, 0.6, current, tap)
    gate = TAU / (C1 + C2)

    def rhs(_, x):
        through = (x[0] - x[1]) / R1
        return [(current - through) / C2, (through + (tap - x[1]) / gate) / C1]

    reference = integrated(rhs, [0.5, 0.6], 600e-9)
    for time in (2e-9, 40e-9, 200e-9, 600e-9):
        assert np.array(state(time)) == pytest.approx(reference(time), abs=1e-7)
    assert np.array(state(1e-5)) == pytest.approx([tap + current * (R1 + gate), tap + current * gate], abs=1e-7)


def test_clamped_filter_discharges_through_r1():
    state = Filter(R1, C1, C2, TAU).clamped(0.0, 0.3)
    vctrl, vzero = state(R1 * C1)
    assert vctrl == 0.0
    assert vzero == pytest.approx(0.3 / np.e)


# loop

def test_lock_from_a_frequency_error_slips_cycles():
    params = parse_params(straight())
    start = params.ladder["lo"]
    loop = Loop(params, vctrl=start)
    loop.apply(en=1, hold=0, preset=None, band=10, trim=0, n_sel=3)
    assert loop.frequency_hz() == pytest.approx(800e6 - 400e6 * (params.ladder["mid"] - start))

    edges = 10e-9 * np.arange(1, 1501)
    divs = loop.run_until(edges[-1], edges)
    slips = np.count_nonzero(edges < 3e-6) - np.count_nonzero(divs < 3e-6)
    assert slips >= 10
    assert loop.frequency_hz() == pytest.approx(800e6, rel=1e-5)
    offsets = detector_offsets(edges[-21:-1], divs, 10e-9)
    assert np.all(np.isfinite(offsets))
    assert np.ptp(offsets) < 1e-12


def test_hold_gives_idle_current_and_en_low_stops_it():
    values = straight()
    values["pump"]["idle_a"] = 1e-6
    params = parse_params(values)
    loop = Loop(params, vctrl=0.8)
    loop.apply(en=1, hold=1, band=10)
    loop.run_until(100e-9, 10e-9 * np.arange(1, 11))
    assert loop.pump_current() == 1e-6
    mean = (C1 * loop.vzero + C2 * loop.vctrl) / (C1 + C2)
    assert mean - 0.8 == pytest.approx(1e-6 * 100e-9 / (C1 + C2), rel=1e-9)
    loop.apply(en=0)
    assert loop.pump_current() == 0.0


def test_preset_brings_vctrl_to_its_tap():
    params = load_params(SYNTHETIC)
    loop = Loop(params, vctrl=0.2)
    loop.apply(en=1, hold=1, preset="mh", band=4)
    loop.run_until(2e-6)
    assert loop.vctrl == pytest.approx(params.ladder["mh"], abs=1e-4)


def test_stopped_reference_leaves_down_on_and_vctrl_on_its_rail():
    params = parse_params(straight())
    loop = Loop(params, vctrl=params.bands[10].control_for(800e6))
    loop.apply(en=1, hold=0, band=10, trim=7, n_sel=3)
    loop.run_until(200e-9, 10e-9 * np.arange(1, 21))
    loop.run_until(3e-6)
    assert loop.pump_current() == pytest.approx(-params.icp(7, "dn"))
    assert loop.vctrl == 0.0


def test_vctrl_just_past_the_rail_and_pushed_on_stays_on_it():
    params = parse_params(straight())
    loop = Loop(params, vctrl=params.vdda + 1e-6)
    loop.vzero = params.vdda + 0.1
    loop.apply(en=1, hold=1, band=10)
    loop.run_until(50e-9)
    assert loop.vctrl <= params.vdda


def test_band_scale_and_monitor_follow_vctrl():
    params = parse_params(straight())
    assert params.monitor == pytest.approx((0.311 * params.vdda, 0.631 * params.vdda))
    loop = Loop(params, vctrl=params.ladder["mid"])
    loop.apply(band=10)
    hertz = loop.frequency_hz()
    loop.band_scale = 0.9
    assert loop.frequency_hz() == pytest.approx(0.9 * hertz)
    assert loop.monitor() == (0, 0)
    loop.vctrl = params.ladder["lo"]
    assert loop.monitor() == (1, 0)
    loop.vctrl = params.ladder["hi"]
    assert loop.monitor() == (0, 1)


def test_monitor_taps_from_the_file_in_order_inside_the_window():
    values = straight()
    values["monitor"] = {"low_v": 0.6, "high_v": 1.1}
    assert parse_params(values).monitor == (0.6, 1.1)
    values["monitor"] = {"low_v": 1.1, "high_v": 0.6}
    with pytest.raises(ModelError, match="monitor"):
        parse_params(values)
    values["monitor"] = {"low_v": 0.6}
    with pytest.raises(ModelError, match="high_v"):
        parse_params(values)


def test_modulus_changes_at_the_terminal_count():
    params = parse_params(straight())
    loop = Loop(params, vctrl=params.ladder["mid"])
    loop.apply(en=1, hold=1, band=10, n_sel=0)
    period = 1 / loop.frequency_hz()
    first = loop.run_until(7 * period)
    loop.apply(n_sel=3)
    rest = loop.run_until(30 * period)
    delay = params.divider_delay
    assert first == pytest.approx([5 * period + delay])
    assert rest == pytest.approx([10 * period + delay, 18 * period + delay, 26 * period + delay])


def test_run_until_refuses_edges_outside_its_span():
    loop = Loop(load_params(SYNTHETIC))
    with pytest.raises(ModelError, match="ref_edges"):
        loop.run_until(10e-9, [20e-9])
    loop.run_until(10e-9)
    with pytest.raises(ModelError, match="before"):
        loop.run_until(5e-9)
    with pytest.raises(ModelError, match="band"):
        loop.apply(band=16)
    with pytest.raises(ModelError, match="preset"):
        loop.apply(preset="top")


def test_lock_sits_at_the_measured_zero_offset():
    values = straight()
    values["pump"].update(zero_offset_s=-30e-12, idle_a=20e-9, unit_dn_a=5.5e-6)
    params = parse_params(values)
    loop = Loop(params, vctrl=params.bands[10].control_for(800e6))
    loop.apply(en=1, hold=0, band=10, trim=5, n_sel=3)
    _, offsets = locked_offsets(loop, 5e-9, 600)
    assert np.mean(offsets[-20:]) == pytest.approx(-30e-12, abs=0.5e-12)


def test_detector_offsets_pick_the_nearest_edge_and_mark_misses():
    refs = np.array([10e-9, 20e-9, 30e-9])
    divs = np.array([9.9e-9, 20.3e-9, 36e-9])
    offsets = detector_offsets(refs, divs, 10e-9)
    assert offsets[:2] == pytest.approx([-0.1e-9, 0.3e-9])
    assert np.isnan(offsets[2])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_corner_files_load_and_calibrate(corner):
    from model.calibration import calibrate_all

    path = Path(__file__).parent.parent / "model" / "params" / f"{corner}.toml"
    assert path.read_text().startswith(f"# generated by bench/blocks.py at {corner} ")
    results = calibrate_all(load_params(path))
    assert not any(result.failed for result in results.values())


def test_pump_follows_the_detector_after_its_charge_delay():
    values = straight()
    values["pump"]["delay_s"] = 3e-9
    params = parse_params(values)
    loop = Loop(params, vctrl=params.bands[10].control_for(800e6))
    loop.apply(en=1, hold=0, band=10, trim=5)
    loop.run_until(2e-9, [1e-9])
    assert loop.pump_current() == pytest.approx(params.idle)
    loop.run_until(4.5e-9)
    assert loop.pump_current() == pytest.approx(params.idle + params.icp(5, "up"))
    loop.apply(hold=1)
    assert loop.pump_current() == pytest.approx(params.idle)


def test_pump_delay_is_optional_and_not_negative():
    assert load_params(SYNTHETIC).pump_delay == 0.0
    values = straight()
    values["pump"]["delay_s"] = -1e-9
    with pytest.raises(ModelError, match="delay_s"):
        parse_params(values)
