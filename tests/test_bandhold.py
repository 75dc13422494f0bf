import importlib.util
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from hebe import bandhold
from hebe.measure import MeasurementError
from model import calibration, load_params

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("bandhold_bench", ROOT / "bench" / "bandhold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_margin_takes_the_nearer_end():
    assert bandhold.hold_margin_pct(800.0, 760.0, 880.0) == pytest.approx(5.0)
    assert bandhold.hold_margin_pct(800.0, 720.0, 840.0) == pytest.approx(5.0)
    assert bandhold.hold_margin_pct(800.0, 700.0, 816.0) == pytest.approx(2.0)
    assert bandhold.hold_margin_pct(500.0, 490.0, 600.0) == pytest.approx(2.0)


def test_margin_is_negative_outside_the_reach():
    assert bandhold.hold_margin_pct(800.0, 700.0, 792.0) == pytest.approx(-1.0)
    assert bandhold.hold_margin_pct(800.0, 808.0, 900.0) == pytest.approx(-1.0)


def test_margin_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        bandhold.hold_margin_pct(800.0, 880.0, 760.0)
    with pytest.raises(MeasurementError):
        bandhold.hold_margin_pct(800.0, float("nan"), 880.0)
    with pytest.raises(MeasurementError):
        bandhold.hold_margin_pct(0.0, 760.0, 880.0)


def test_worst_margin_in_either_order():
    assert bandhold.worst_margin({"n8_cold": -0.5, "n5_hot": 3.0}) == ("n8_cold", -0.5)
    assert bandhold.worst_margin({"n5_hot": 3.0, "n8_cold": -0.5}) == ("n8_cold", -0.5)
    assert bandhold.worst_margin({"a": 4.0, "b": 1.5}) == ("b", 1.5)


def test_trip_margin_takes_the_nearer_trip_at_either_end():
    assert bandhold.trip_margin([(0.9, 0.56, 1.136), (1.12, 0.56, 1.136)]) == pytest.approx(0.016)
    assert bandhold.trip_margin([(1.12, 0.56, 1.136), (0.9, 0.56, 1.136)]) == pytest.approx(0.016)
    assert bandhold.trip_margin([(0.6, 0.56, 1.136)]) == pytest.approx(0.04)


def test_trip_margin_is_negative_past_a_trip():
    assert bandhold.trip_margin([(1.15, 0.56, 1.136), (0.9, 0.55, 1.13)]) == pytest.approx(-0.014)
    assert bandhold.trip_margin([(0.9, 0.55, 1.13), (0.54, 0.56, 1.136)]) == pytest.approx(-0.02)


def test_trip_margin_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        bandhold.trip_margin([])
    with pytest.raises(MeasurementError):
        bandhold.trip_margin([(0.9, 1.136, 0.56)])
    with pytest.raises(MeasurementError):
        bandhold.trip_margin([(float("nan"), 0.56, 1.136)])


def test_loop_extremes_in_either_order():
    first = {"bandwidth_hz": 1.5e6, "phase_margin_deg": 62.0}
    second = {"bandwidth_hz": 3.2e6, "phase_margin_deg": 48.5}
    for figures in ([first, second], [second, first]):
        assert bandhold.loop_extremes(figures) == {"lowest_bandwidth_hz": 1.5e6, "highest_bandwidth_hz": 3.2e6,
                                                    "lowest_phase_margin_deg": 48.5}


def test_loop_extremes_refuse_nothing_or_nan():
    with pytest.raises(MeasurementError):
        bandhold.loop_extremes([])
    with pytest.raises(MeasurementError):
        bandhold.loop_extremes([{"bandwidth_hz": float("nan"), "phase_margin_deg": 60.0}])
    with pytest.raises(MeasurementError):
        bandhold.loop_extremes([{"bandwidth_hz": 2e6}])


def test_worst_margin_refuses_nothing_or_nan():
    with pytest.raises(MeasurementError):
        bandhold.worst_margin({})
    with pytest.raises(MeasurementError):
        bandhold.worst_margin({"a": float("nan"), "b": 1.0})


VOLTS = {"lo": 0.54, "ml": 0.756, "mid": 0.847, "mh": 0.937, "hi": 1.153}
SCALES = {"lo": 0.9, "ml": 0.96, "mid": 1.0, "mh": 1.04, "hi": 1.1}
TRIPS = (0.5598, 1.1358)


class Curves:
    """Bands 10 % apart at vc_mid, 10 % wide either side, 4 % lower at vc_ml, and 6 % slower when hot.

    Straight between the taps, a pump of 5 uA a unit and the synthetic loop's filter, with no simulation.
    """

    base = load_params(ROOT / "tests" / "cases" / "model_params.toml")

    def mhz(self, band, tap, temp):
        return 400.0 * 1.1 ** band * SCALES[tap] * (0.94 if temp > 0 else 1.0)

    def tap(self, band, tap, temp):
        return {"mhz": self.mhz(band, tap, temp), "vctrl": VOLTS[tap]}

    def control(self, band, volts, temp):
        hertz = np.interp(volts, list(VOLTS.values()), [self.mhz(band, tap, temp) for tap in VOLTS])
        return {"mhz": float(hertz), "vctrl": volts}

    def pump(self, trim, volts, temp):
        return {"unit_up": 5e-6, "unit_dn": 5e-6}

    def filter(self, temp):
        return {"r1_ohm": self.base.r1, "c1_f": self.base.c1, "c2_f": self.base.c2}

    def trips(self):
        return {-40.0: TRIPS, 105.0: TRIPS}


def test_held_band_is_the_search_choice_judged_at_the_other_end():
    bench = load_bench()
    # cold, 800 MHz lies 2.6 % above band 7's vc_mid, and band 8 runs 823 MHz at vc_ml, so band 7 is kept
    nominal, cases = bench.held(Curves(), 8, -40.0, 105.0)
    assert nominal.band == 7 and {case["outcome"].band for case in cases} == {7}
    high = 400.0 * 1.1 ** 7 * 1.1 * 0.94
    assert cases[0]["margin"] == pytest.approx(100.0 * (high - 800.0) / 800.0)
    # hot, band 7 locks between vc_mh and vc_hi, on a straight segment
    slope = 400.0 * 1.1 ** 7 * 0.94 * (1.1 - 1.04) / (1.153 - 0.937) * 1e6
    assert cases[0]["figures"]["kvco_hz_per_v"] == pytest.approx(slope, rel=1e-3)
    assert 1e6 < cases[0]["figures"]["bandwidth_hz"] < 20e6

    nominal, cases = bench.held(Curves(), 8, 105.0, -40.0)
    assert nominal.band == 8 and {case["outcome"].band for case in cases} == {8}
    low = 400.0 * 1.1 ** 8 * 0.9
    assert cases[0]["margin"] == pytest.approx(100.0 * (800.0 - low) / 800.0)


def test_stored_code_near_the_high_trip_when_hot():
    bench = load_bench()
    _, cases = bench.held(Curves(), 8, -40.0, 105.0)
    # hot, band 7 locks on its straight segment from vc_mh to vc_hi
    mh, hi = (400.0 * 1.1 ** 7 * SCALES[tap] * 0.94 for tap in ("mh", "hi"))
    lock = VOLTS["mh"] + (800.0 - mh) / (hi - mh) * (VOLTS["hi"] - VOLTS["mh"])
    trip = cases[0]["trip"]
    assert trip["margin_v"] == pytest.approx(TRIPS[1] - lock, abs=2e-4)
    # the hot segments at both trips are as steep as the hot lock point's, the cold lock point's is 1.6 times that
    assert trip["lowest_bandwidth_hz"] == pytest.approx(cases[0]["figures"]["bandwidth_hz"], rel=1e-6)
    assert trip["highest_bandwidth_hz"] > 1.4 * trip["lowest_bandwidth_hz"]
    assert trip["lowest_phase_margin_deg"] <= cases[0]["figures"]["phase_margin_deg"] + 1e-9


def test_missing_monitor_trips_leave_the_other_figures():
    bench = load_bench()

    class Unmeasured(Curves):
        def trips(self):
            raise MeasurementError("no trip")

    _, cases = bench.held(Unmeasured(), 8, -40.0, 105.0)
    assert all("figures" in case and "trip" not in case and case["trip_error"] for case in cases)


def test_band_that_loses_its_rate_has_no_loop_figures():
    bench = load_bench()

    class Shrunk(Curves):
        def mhz(self, band, tap, temp):
            return super().mhz(band, tap, temp) * (0.9 if temp > 0 else 1.0)

    _, cases = bench.held(Shrunk(), 8, -40.0, 105.0)
    assert all(case["margin"] < 0 and "figures" not in case for case in cases)
    assert all("trip" not in case and "reach" in case["trip_error"] for case in cases)


def test_choose_band_falls_back_to_the_neighbour_that_brackets():
    counts = {(5, "mid"): 60, (6, "mid"): 66, (6, "ml"): 62, (5, "lo"): 50, (5, "hi"): 70, (6, "lo"): 58, (6, "hi"): 72}

    def counter(band, tap, cycles):
        if tap == "mid" and (band, tap) not in counts:
            return 100 if band > 6 else 10
        return counts[band, tap]

    assert calibration.choose_band(counter) == (6, 6)

    # band 6 reaches the target at vc_ml, but its vc_lo window then counts above the target
    counts[6, "lo"] = 65
    assert calibration.choose_band(counter) == (5, 6)
    counts[5, "hi"] = 62
    assert calibration.choose_band(counter) == (None, 6)


class Counted(Curves):
    """Curves that count the control runs asked of them at each temperature."""

    def __init__(self):
        self.controls = {}

    def control(self, band, volts, temp):
        self.controls[temp] = self.controls.get(temp, 0) + 1
        return super().control(band, volts, temp)


def test_code_that_loses_its_rate_asks_no_runs_at_the_calibration_end():
    bench = load_bench()

    class Shrunk(Counted):
        def mhz(self, band, tap, temp):
            return super().mhz(band, tap, temp) * (0.9 if temp > 0 else 1.0)

    curves = Shrunk()
    bench.held(curves, 8, -40.0, 105.0)
    assert curves.controls == {}


def test_trip_figures_take_the_other_end_figures_at_its_lock_point():
    bench = load_bench()
    _, cases = bench.held(Counted(), 8, -40.0, 105.0)
    case = cases[0]
    # a lock point figure that no other point can give shows in the trip extremes only if it is taken from the case
    case["figures"] = {**case["figures"], "bandwidth_hz": 0.5e6}
    trip = bench.to_trip(Counted(), case, 8, -40.0, 105.0)
    assert trip["lowest_bandwidth_hz"] == 0.5e6


def test_side_by_side_keeps_order_and_raises():
    bench = load_bench()
    assert bench.side_by_side(lambda value: 2 * value, [3, 1, 2]) == [6, 2, 4]
    assert bench.side_by_side(lambda value: value, []) == []

    def fails(value):
        if value == 2:
            raise MeasurementError("no run")
        return value

    with pytest.raises(MeasurementError):
        bench.side_by_side(fails, [1, 2, 3])


def test_straight_through_between_and_beyond_the_points():
    bench = load_bench()
    points = [(0.5, 400.0), (0.7, 500.0), (1.1, 600.0)]
    assert bench.straight_through(points, 0.6) == pytest.approx(450.0)
    assert bench.straight_through(points, 0.9) == pytest.approx(550.0)
    assert bench.straight_through(points, 0.4) == pytest.approx(350.0)
    assert bench.straight_through(points, 1.3) == pytest.approx(650.0)


class Immediate:
    """A pool that runs each job at once and records the stop that each ring run was given."""

    def __init__(self):
        self.stops = {}

    def submit(self, job, *args):
        future = Future()
        future.set_result(job(*args))
        return future


def test_ring_runs_end_after_their_edges_at_the_predicted_frequency(monkeypatch):
    bench = load_bench()
    pool = Immediate()
    # the ring runs at 0.6 of the guess at vc_mid, 0.85 of that at vc_lo and in between elsewhere
    shares = {"vc_lo": 0.85, "vc_ml": 0.93, "vc_mid": 1.0, "vc_mh": 1.05, "vc_hi": 1.1}
    volts = {"vc_lo": 0.54, "vc_ml": 0.76, "vc_mid": 0.85, "vc_mh": 0.94, "vc_hi": 1.15}

    def point(job, stop=None, fewest=11):
        band, tap, _, temp, vctrl = job
        share = shares[tap] if vctrl is None else np.interp(vctrl, list(volts.values()), list(shares.values()))
        mhz = 0.6 * share * bench.bands.guess_mhz(band)
        pool.stops[band, tap if vctrl is None else vctrl, temp] = stop
        assert fewest == bench.EDGES
        # the edges the run holds after the settle
        assert stop is None or (stop - bench.bands.SETTLE) * mhz * 1e6 >= fewest
        return {"mhz": mhz, "vctrl": volts[tap] if vctrl is None else vctrl}

    monkeypatch.setattr(bench.bands, "point", point)
    runs = bench.Bench(pool, 1.8, None)
    runs.tap(11, "lo", -40.0)
    # the reference band's vc_mid ran first on the guess's stop
    assert list(pool.stops)[0] == (bench.REFERENCE_BAND, "vc_mid", -40.0)
    assert pool.stops[bench.REFERENCE_BAND, "vc_mid", -40.0] is None
    for tap in bench.TAPS:
        runs.tap(11, tap, -40.0)
    runs.control(11, 0.8, -40.0)
    reference = 0.6 * bench.bands.guess_mhz(11) * 1e6
    assert pool.stops[11, "vc_hi", -40.0] < pool.stops[11, "vc_lo", -40.0] < bench.bands.SETTLE + 10 / reference
