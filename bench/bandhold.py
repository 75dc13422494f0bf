#!/usr/bin/env python3
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
from hebe import bandhold, sim  # noqa: E402
from model import calibration  # noqa: E402

REFERENCE = 100e6
ENDS = {"cold": -40.0, "hot": 105.0}
TAPS = {"lo": "vc_lo", "ml": "vc_ml", "mid": "vc_mid", "hi": "vc_hi"}


class Frequencies:
    """Band frequencies on a ladder tap at a temperature, each simulated once and shared by every search."""

    def __init__(self, pool, vdd):
        self.pool, self.vdd, self.runs, self.lock = pool, vdd, {}, threading.Lock()

    def mhz(self, band, tap, temp):
        key = band, tap, temp
        with self.lock:
            if key not in self.runs:
                self.runs[key] = self.pool.submit(bands.point, (band, TAPS[tap], self.vdd, temp, None))
        return self.runs[key].result()["mhz"]


def held(frequencies, modulus, kept_at, judged_at):
    """Band chosen at kept_at as the calibration does, and its margin for the rate at judged_at."""
    def counter(band, tap, cycles):
        return calibration.window_count(1e6 * frequencies.mhz(band, tap, kept_at), cycles, modulus, REFERENCE)

    chosen, kept = calibration.choose_band(counter)
    if chosen is None:
        raise SystemExit(f"N = {modulus} at {kept_at:g} C: neither band {kept} nor its neighbour brackets the rate")
    target = modulus * REFERENCE / 1e6
    low, high = (frequencies.mhz(chosen, tap, judged_at) for tap in ("lo", "hi"))
    return chosen, bandhold.hold_margin_pct(target, low, high)


def main():
    vdd = sim.corner()["vdd"]
    cases = [(modulus, kept, judged) for modulus in calibration.MODULI
             for kept, judged in (("cold", "hot"), ("hot", "cold"))]

    # the searches wait on shared runs, so they get threads of their own beside the two simulation workers
    with ThreadPoolExecutor(max_workers=2) as simulations, ThreadPoolExecutor(max_workers=len(cases)) as searches:
        frequencies = Frequencies(simulations, vdd)
        results = list(searches.map(lambda case: held(frequencies, case[0], ENDS[case[1]], ENDS[case[2]]), cases))

    margins = {}
    for (modulus, kept, judged), (band, margin) in zip(cases, results):
        label = f"n{modulus}_{kept}"
        margins[label] = margin
        print(f"{label}_band = {band}")
        print(f"{label}_margin_pct = {margin:.2f}")
    _, worst = bandhold.worst_margin(margins)
    print(f"band_hold_margin_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
