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
from hebe import bandhold, preset, sim  # noqa: E402
from hebe.pump import sweep_charge_delay  # noqa: E402
from model import analysis, calibration  # noqa: E402
from model.params import BANDS, ModelError, Params, Tuning  # noqa: E402

REFERENCE = 100e6
SAMPLING_DELAY = 5e-9
ENDS = {"cold": -40.0, "hot": 105.0}
TAPS = {"lo": "vc_lo", "ml": "vc_ml", "mid": "vc_mid", "mh": "vc_mh", "hi": "vc_hi"}
LOCK_STEP = 0.02
NEAREST = 5e-3


class Runs:
    """Simulations keyed by what they measure, each run once and shared by every case."""

    def __init__(self, pool):
        self.pool, self.runs, self.lock = pool, {}, threading.Lock()

    def get(self, key, job, *args):
        with self.lock:
            if key not in self.runs:
                self.runs[key] = self.pool.submit(job, *args)
        return self.runs[key].result()


class Bench:
    def __init__(self, pool, vdd, pulses):
        self.runs, self.vdd, self.pulses = Runs(pool), vdd, pulses

    @property
    def base(self):
        return self.pulses.result()

    def tap(self, band, tap, temp):
        return self.runs.get(("tap", band, tap, temp), bands.point, (band, TAPS[tap], self.vdd, temp, None))

    def mhz(self, band, tap, temp):
        return self.tap(band, tap, temp)["mhz"]

    def control(self, band, volts, temp):
        return self.runs.get(("control", band, round(volts, 4), temp), bands.point,
                             (band, "vctrl", self.vdd, temp, round(volts, 4)))

    def pump(self, trim, volts, temp):
        volts = round(volts, 2)
        return self.runs.get(("pump", trim, volts, temp), pump_bench.unit_currents, trim, volts, self.vdd, temp)

    def filter(self, temp):
        return self.runs.get(("filter", temp), filter_values, self.vdd, temp)


def filter_values(vdd, temp):
    lines = loop_filter.deck(vdd).split("\n")
    lines.insert(2, f".temp {temp:g}")
    _, wave = sim.run("\n".join(lines), f"filter_ac_{temp:g}")
    return preset.fit_filter(np.real(wave["frequency"]), -wave["i(vac)"])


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
    """The band's tuning curve at temp from its five taps and two points beside the lock point."""
    points = {tap: bench.tap(band, tap, temp) for tap in TAPS}
    ladder = {tap: point["vctrl"] for tap, point in points.items()}
    volts = [ladder[tap] for tap in TAPS]
    hertz = [1e6 * points[tap]["mhz"] for tap in TAPS]
    if not hertz[0] <= target <= hertz[-1]:
        return None, ladder
    lock = Tuning(volts, hertz, f"band{band}").control_for(target)
    for volt in (lock - LOCK_STEP, lock + LOCK_STEP):
        if min(abs(volt - other) for other in volts) > NEAREST:
            volts.append(bench.control(band, volt, temp)["vctrl"])
            hertz.append(1e6 * bench.control(band, volt, temp)["mhz"])
    order = np.argsort(volts)
    return Tuning(np.array(volts)[order], np.array(hertz)[order], f"band{band}"), ladder


def held(bench, modulus, kept_at, judged_at):
    """Every code the logic can store at kept_at, with its band's margin and loop figures at judged_at."""
    def exact(band, tap, cycles):
        return 1e6 * bench.mhz(band, tap, kept_at) * cycles / (REFERENCE * modulus)

    nominal = calibration.calibrate_counts(
        lambda band, tap, cycles: calibration.window_count(1e6 * bench.mhz(band, tap, kept_at), cycles, modulus,
                                                           REFERENCE), modulus)
    target = modulus * REFERENCE
    cases = []
    for outcome in calibration.outcomes_counts(exact, modulus):
        case = {"outcome": outcome}
        cases.append(case)
        if outcome.failed:
            continue
        low, high = (bench.mhz(outcome.band, tap, judged_at) for tap in ("lo", "hi"))
        case["margin"] = bandhold.hold_margin_pct(target / 1e6, low, high)
        try:
            curve, ladder = curve_at(bench, outcome.band, judged_at, target)
        except ModelError:
            continue
        if curve is None:
            continue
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
    return nominal, cases


def main():
    started = time.monotonic()
    corner = sim.corner()
    trim = pump_bench.calibrated_trim(corner["name"])
    pulses = ThreadPoolExecutor(1).submit(pulse_params, corner, trim)
    cases = [(modulus, kept, judged) for modulus in calibration.MODULI
             for kept, judged in (("cold", "hot"), ("hot", "cold"))]

    # the cases wait on shared runs, so they get threads of their own beside the two simulation workers
    with ThreadPoolExecutor(max_workers=2) as simulations, ThreadPoolExecutor(max_workers=len(cases)) as searches:
        bench = Bench(simulations, corner["vdd"], pulses)
        results = list(searches.map(lambda case: held(bench, case[0], ENDS[case[1]], ENDS[case[2]]), cases))
    base = pulses.result()
    print(f"pulse_trim = {trim}")
    print(f"pulse_gain = {base.pulse_gain:.4f}")
    print(f"pump_delay_ns = {base.pump_delay * 1e9:.3f}")

    margins, failed, unjudged = {}, 0, 0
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

    # a code that fails calibration leaves band_hold unmeasured, so its row fails
    if not failed:
        _, worst = bandhold.worst_margin(margins)
        print(f"band_hold_margin_pct = {worst:.2f}")
    print(f"bandhold_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
