#!/usr/bin/env python3
import dataclasses
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import filter as loop_filter  # noqa: E402
import pump as pump_bench  # noqa: E402
import vmon as monitor_bench  # noqa: E402
from hebe import bandhold, preset, sim  # noqa: E402
from hebe.measure import MeasurementError  # noqa: E402
from hebe.pump import sweep_charge_delay  # noqa: E402
from model import analysis, calibration  # noqa: E402
from model.params import BANDS, ModelError, Params, Tuning  # noqa: E402

REFERENCE = 100e6
SAMPLING_DELAY = 5e-9
ENDS = {"cold": -40.0, "hot": 105.0}
TAPS = {"lo": "vc_lo", "ml": "vc_ml", "mid": "vc_mid", "mh": "vc_mh", "hi": "vc_hi"}
LOCK_STEP = 0.02
NEAREST = 5e-3

# ring runs end after EDGES rising edges at a predicted lowest frequency
EDGES = 6
REFERENCE_BAND = 8
# each tap's frequency over vc_mid's at tt, the margins covering other bands and corners
TAP_RATIOS = {"lo": 0.87, "ml": 0.94, "mid": 1.0, "mh": 1.04, "hi": 1.08}
TAP_MARGIN = 0.9
CONTROL_MARGIN = 0.97


class Runs:
    """Simulations keyed by what they measure, each run once and shared by every case."""

    def __init__(self, pool):
        self.pool, self.runs, self.lock = pool, {}, threading.Lock()

    def submit(self, key, job, *args):
        with self.lock:
            if key not in self.runs:
                self.runs[key] = self.pool.submit(job, *args)
            return self.runs[key]

    def get(self, key, job, *args):
        return self.submit(key, job, *args).result()


class Bench:
    def __init__(self, pool, vdd, pulses):
        self.runs, self.vdd, self.pulses = Runs(pool), vdd, pulses

    @property
    def base(self):
        return self.pulses.result()

    def tap(self, band, tap, temp):
        key = ("tap", band, tap, temp)
        stop = None
        if key not in self.runs.runs and (band, tap) != (REFERENCE_BAND, "mid"):
            # every search starts on the reference band's vc_mid, so each end has it before other taps
            reference = self.mhz(REFERENCE_BAND, "mid", temp)
            predicted = reference * TAP_RATIOS[tap] * bands.guess_mhz(band) / bands.guess_mhz(REFERENCE_BAND)
            stop = ring_stop(TAP_MARGIN * predicted)
        return self.runs.get(key, bands.point, (band, TAPS[tap], self.vdd, temp, None), stop, EDGES)

    def mhz(self, band, tap, temp):
        return self.tap(band, tap, temp)["mhz"]

    def control(self, band, volts, temp):
        volts = round(volts, 4)
        key = ("control", band, volts, temp)
        stop = None
        if key not in self.runs.runs:
            # the band's five taps at this end are run before any control point
            taps = sorted((point["vctrl"], point["mhz"]) for point in (self.tap(band, tap, temp) for tap in TAPS))
            stop = ring_stop(CONTROL_MARGIN * straight_through(taps, volts))
        return self.runs.get(key, bands.point, (band, "vctrl", self.vdd, temp, volts), stop, EDGES)

    def pump(self, trim, volts, temp):
        volts = round(volts, 2)
        return self.runs.get(("pump", trim, volts, temp), pump_bench.unit_currents, trim, volts, self.vdd, temp)

    def filter(self, temp):
        return self.runs.get(("filter", temp), filter_values, self.vdd, temp)

    def trips(self):
        found = {temp: self.runs.submit(("monitor", temp), monitor_trips, self.vdd, temp) for temp in ENDS.values()}
        return {temp: future.result() for temp, future in found.items()}


def ring_stop(lowest_mhz):
    """End of a ring run that holds EDGES rising edges after the settle at lowest_mhz or above.

    The stop changes only the end of the run, since the time step is set by the band's guess. A
    run that sees too few edges is lengthened by bands.point.
    """
    return bands.SETTLE + (EDGES + 0.5) / (1e6 * lowest_mhz)


def straight_through(points, volts):
    """Frequency at volts, straight between the (volts, MHz) points either side, or on from the end segment."""
    volts_known, mhz_known = (np.array(values, float) for values in zip(*points))
    index = int(np.clip(np.searchsorted(volts_known, volts), 1, len(volts_known) - 1))
    left, right = index - 1, index
    slope = (mhz_known[right] - mhz_known[left]) / (volts_known[right] - volts_known[left])
    return float(mhz_known[left] + slope * (volts - volts_known[left]))


def side_by_side(function, items):
    """function on each item in a thread of its own, so that the runs they wait for queue together."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, len(items))) as threads:
        return list(threads.map(function, items))


def filter_values(vdd, temp):
    lines = loop_filter.deck(vdd).split("\n")
    lines.insert(2, f".temp {temp:g}")
    _, wave = sim.run("\n".join(lines), f"filter_ac_{temp:g}")
    return preset.fit_filter(np.real(wave["frequency"]), -wave["i(vac)"])


def monitor_trips(vdd, temp):
    """Asserting trips (low, high) of pll_vmon in volts at temp, as the vmon bench finds them."""
    *_, found = monitor_bench.find_trips(vdd, ("rise",), temp, prefix=f"monitor_{temp:g}_")
    return found["low"]["rise"], found["high"]["rise"]


def pulse_params(corner, trim):
    """Pulse gain and charge delay of the drawn detector and pump at the corner's own temperature.

    Both are taken at one trim and one temperature for every code, since a pulse sweep for each
    trim and end would double the run.
    """
    vdd, temp = corner["vdd"], corner["temp"]
    transfer = pump_bench.pulse_sweep(vdd, temp, trim)
    delay = sweep_charge_delay(sim.read_raw(sim.workdir() / "pulse_sweep.raw"), vdd)
    middle = (pump_bench.LADDER["lo"] + pump_bench.LADDER["hi"]) / 2 * vdd
    units = pump_bench.unit_currents(trim, middle, vdd, temp)
    gain = transfer["slope"] / ((units["unit_up"] + units["unit_dn"]) / 2 * (trim + 1))
    return Params(vdda=vdd, ref_frequency=REFERENCE, unit_up=units["unit_up"], unit_dn=units["unit_dn"], idle=0.0,
                  zero_offset=0.0, pulse_gain=gain, reset=0.0, detector_offset=0.0, r1=0.0, c1=0.0, c2=0.0,
                  preset_tau=0.0, ladder={}, bands=(None,) * BANDS, divider_delay=0.0,
                  sampling_delay=SAMPLING_DELAY, tables={}, pump_delay=delay)


def curve_at(bench, band, temp, target):
    """The band's tuning curve at temp from its five taps and two points beside the lock point.

    None, and no ladder, where vc_lo and vc_hi do not bracket the target; the inner taps are then not run.
    """
    low, high = side_by_side(lambda tap: bench.tap(band, tap, temp), ("lo", "hi"))
    if not 1e6 * low["mhz"] <= target <= 1e6 * high["mhz"]:
        return None, None
    points = dict(zip(TAPS, side_by_side(lambda tap: bench.tap(band, tap, temp), TAPS)))
    ladder = {tap: point["vctrl"] for tap, point in points.items()}
    volts = [ladder[tap] for tap in TAPS]
    hertz = [1e6 * points[tap]["mhz"] for tap in TAPS]
    lock = Tuning(volts, hertz, f"band{band}").control_for(target)
    wanted = [volt for volt in (lock - LOCK_STEP, lock + LOCK_STEP)
              if min(abs(volt - other) for other in volts) > NEAREST]
    for point in side_by_side(lambda volt: bench.control(band, volt, temp), wanted):
        volts.append(point["vctrl"])
        hertz.append(1e6 * point["mhz"])
    order = np.argsort(volts)
    return Tuning(np.array(volts)[order], np.array(hertz)[order], f"band{band}"), ladder


def held(bench, modulus, kept_at, judged_at):
    """Every code the logic can store at kept_at, with its band's margin and loop figures at judged_at."""
    def exact(band, tap, cycles):
        return 1e6 * bench.mhz(band, tap, kept_at) * cycles / (REFERENCE * modulus)

    nominal = calibration.calibrate_counts(
        lambda band, tap, cycles: calibration.window_count(1e6 * bench.mhz(band, tap, kept_at), cycles, modulus,
                                                           REFERENCE), modulus)
    cases = [{"outcome": outcome} for outcome in calibration.outcomes_counts(exact, modulus)]
    side_by_side(lambda case: judge(bench, case, modulus, kept_at, judged_at), cases)
    return nominal, cases


def judge(bench, case, modulus, kept_at, judged_at):
    """The margin and loop figures of one stored code at judged_at, then its figures out to the trips."""
    outcome = case["outcome"]
    if outcome.failed:
        return
    target = modulus * REFERENCE
    low, high = side_by_side(lambda tap: bench.mhz(outcome.band, tap, judged_at), ("lo", "hi"))
    case["margin"] = bandhold.hold_margin_pct(target / 1e6, low, high)
    try:
        curve, ladder = curve_at(bench, outcome.band, judged_at, target)
    except ModelError:
        curve = None
    if curve is not None:
        lock = curve.control_for(target)
        pump = bench.pump(outcome.trim, lock, judged_at)
        fitted = bench.filter(judged_at)
        bands_other = tuple(curve if index == outcome.band else None for index in range(calibration.BANDS))
        params = dataclasses.replace(bench.base, unit_up=pump["unit_up"], unit_dn=pump["unit_dn"],
                                     r1=fitted["r1_ohm"], c1=fitted["c1_f"], c2=fitted["c2_f"],
                                     ladder=ladder, bands=bands_other)
        try:
            case["figures"] = analysis.loop_figures(params, outcome.band, outcome.trim, modulus)
        except ModelError:
            pass
        case["lock_v"] = lock

    try:
        case["trip"] = to_trip(bench, case, modulus, kept_at, judged_at)
    except (ModelError, MeasurementError, sim.SimulationError) as error:
        case["trip_error"] = str(error)


def with_points(bench, band, temp, curve, volts_wanted):
    """The curve with a control point added at each wanted voltage not already near a point."""
    volts, hertz = list(curve.volts), list(curve.hertz)
    wanted = [volt for volt in volts_wanted if min(abs(volt - other) for other in volts) > NEAREST]
    for point in side_by_side(lambda volt: bench.control(band, volt, temp), wanted):
        volts.append(point["vctrl"])
        hertz.append(1e6 * point["mhz"])
    order = np.argsort(volts)
    return Tuning(np.array(volts)[order], np.array(hertz)[order], f"band{band}")


def to_trip(bench, case, modulus, kept_at, judged_at):
    """Lock points at both ends against the monitor's trips, and the loop figures out to each trip.

    At each end the loop is taken locked on the band's own curve at the lock point, as for the other
    end's figures, and at both trips on the curve with points added there, shifted along vctrl so that
    it gives the rate at the trip, with the pump measured at that vctrl. At judged_at the lock point's
    figures are those of the other end, already in the case.
    """
    outcome = case["outcome"]
    target = modulus * REFERENCE

    # a code that loses its rate at the other end gets no trip figures, so its runs are not made
    if curve_at(bench, outcome.band, judged_at, target)[0] is None:
        raise ModelError(f"band {outcome.band} does not reach {target / 1e6:g} MHz at {judged_at:g} C")

    def end(temp):
        curve, ladder = curve_at(bench, outcome.band, temp, target)
        if curve is None:
            raise ModelError(f"band {outcome.band} does not reach {target / 1e6:g} MHz at {temp:g} C")
        lock = curve.control_for(target)
        low, high = bench.trips()[temp]
        wide = with_points(bench, outcome.band, temp, curve, (low, high))
        centre = wide.control_for(target)
        fitted = bench.filter(temp)
        pumps = side_by_side(lambda volt: bench.pump(outcome.trim, volt, temp), (lock, low, high))
        loops = []
        for volt, pump in zip((lock, low, high), pumps):
            if volt == lock and temp == judged_at and "figures" in case:
                loops.append(case["figures"])
                continue
            shifted = curve if volt == lock else Tuning(wide.volts + (volt - centre), wide.hertz, f"band{outcome.band}")
            bands_here = tuple(shifted if index == outcome.band else None for index in range(calibration.BANDS))
            params = dataclasses.replace(bench.base, unit_up=pump["unit_up"], unit_dn=pump["unit_dn"],
                                         r1=fitted["r1_ohm"], c1=fitted["c1_f"], c2=fitted["c2_f"],
                                         ladder=ladder, bands=bands_here)
            loops.append(analysis.loop_figures(params, outcome.band, outcome.trim, modulus))
        return (lock, low, high), loops

    ends = side_by_side(end, (kept_at, judged_at))
    points = [point for point, _ in ends]
    loops = [figures for _, found in ends for figures in found]
    return {"margin_v": bandhold.trip_margin(points), **bandhold.loop_extremes(loops)}


def main():
    started = time.monotonic()
    corner = sim.corner()
    trim = pump_bench.calibrated_trim(corner["name"])
    cases = [(modulus, kept, judged) for modulus in calibration.MODULI
             for kept, judged in (("cold", "hot"), ("hot", "cold"))]

    pulses = ThreadPoolExecutor(1).submit(pulse_params, corner, trim)

    # the cases wait on shared runs, so they get threads of their own beside the two simulation workers
    with ThreadPoolExecutor(max_workers=2) as simulations, ThreadPoolExecutor(max_workers=len(cases)) as searches:
        bench = Bench(simulations, corner["vdd"], pulses)
        results = list(searches.map(lambda case: held(bench, case[0], ENDS[case[1]], ENDS[case[2]]), cases))
    base = pulses.result()
    print(f"pulse_trim = {trim}")
    print(f"pulse_gain = {base.pulse_gain:.4f}")
    print(f"pump_delay_ns = {base.pump_delay * 1e9:.3f}")
    try:
        for (end, temp), (low, high) in zip(ENDS.items(), (bench.trips()[temp] for temp in ENDS.values())):
            print(f"vmon_low_trip_{end}_v = {low:.4f}")
            print(f"vmon_high_trip_{end}_v = {high:.4f}")
    except (MeasurementError, sim.SimulationError) as error:
        print(f"monitor trips not measured: {error}", file=sys.stderr)

    margins, failed, unjudged = {}, 0, 0
    to_trips, trip_missing = [], 0
    for (modulus, kept, judged), (nominal, found) in zip(cases, results):
        label = f"n{modulus}_{kept}"
        print(f"{label}_band = {nominal.band}")
        print(f"{label}_trim = {nominal.trim}")
        print(f"{label}_outcomes = {len(found)}")
        worst = None
        for case in found:
            outcome = case["outcome"]
            name = f"{label}_b{outcome.band}_t{outcome.trim}"
            if outcome.failed:
                print(f"{name}_cal_fail = 1")
                failed += 1
                continue
            margin = case["margin"]
            worst = margin if worst is None else min(worst, margin)
            print(f"{name}_margin_pct = {margin:.2f}")
            if "trip" in case:
                trip = case["trip"]
                to_trips.append(trip)
                print(f"{name}_trip_margin_mv = {1e3 * trip['margin_v']:.2f}")
                print(f"{name}_bandwidth_to_trip_low_mhz = {trip['lowest_bandwidth_hz'] / 1e6:.3f}")
                print(f"{name}_bandwidth_to_trip_high_mhz = {trip['highest_bandwidth_hz'] / 1e6:.3f}")
                print(f"{name}_phase_margin_to_trip_deg = {trip['lowest_phase_margin_deg']:.2f}")
            else:
                trip_missing += 1
                print(f"{name}: no trip figures, {case.get('trip_error', 'not computed')}", file=sys.stderr)
            if "figures" not in case:
                unjudged += 1
                continue
            figures = case["figures"]
            print(f"{name}_lock_v = {case['lock_v']:.4f}")
            print(f"{name}_kvco_mhz_per_v = {figures['kvco_hz_per_v'] / 1e6:.1f}")
            print(f"{name}_bandwidth_other_end_mhz = {figures['bandwidth_hz'] / 1e6:.3f}")
            print(f"{name}_phase_margin_other_end_deg = {figures['phase_margin_deg']:.2f}")
            print(f"bandwidth_other_end_mhz = {figures['bandwidth_hz'] / 1e6:.3f}")
            print(f"phase_margin_other_end_deg = {figures['phase_margin_deg']:.2f}")
        if worst is not None:
            margins[label] = worst
            print(f"{label}_margin_pct = {worst:.2f}")
    print(f"failed_outcomes = {failed}")
    print(f"outcomes_out_of_reach = {unjudged}")
    print(f"outcomes_without_trip_figures = {trip_missing}")

    # the trip rows stay unmeasured unless every stored code has its figures
    if not failed and not trip_missing and to_trips:
        print(f"vmon_trip_margin_mv = {1e3 * min(trip['margin_v'] for trip in to_trips):.2f}")
        print(f"bandwidth_to_trip_mhz = {min(trip['lowest_bandwidth_hz'] for trip in to_trips) / 1e6:.3f}")
        print(f"bandwidth_to_trip_mhz = {max(trip['highest_bandwidth_hz'] for trip in to_trips) / 1e6:.3f}")
        print(f"phase_margin_to_trip_deg = {min(trip['lowest_phase_margin_deg'] for trip in to_trips):.2f}")

    # a code that fails calibration leaves band_hold unmeasured, so its row fails
    if not failed:
        _, worst = bandhold.worst_margin(margins)
        print(f"band_hold_margin_pct = {worst:.2f}")
    print(f"bandhold_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
