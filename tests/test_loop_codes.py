import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = {"lo": -8, "ml": -2, "mid": 0, "mh": 2, "hi": 8}
SEARCH_WINDOW = 80e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_oscillator(bench, extra_hz=None):
    """Band b runs (56 + b + OFFSETS[tap]) edges per 64-cycle window at N = 8, no simulation."""
    extra_hz = extra_hz or {}

    class Fake(bench.Oscillator):
        def at(self, band, tap):
            return (56 + band + OFFSETS[tap]) / SEARCH_WINDOW + extra_hz.get((band, tap), 0.0)

        def prefetch(self, points, workers=1):
            self.fetched = list(points)

    return Fake()


def test_whole_counts_run_the_nominal_code():
    bench = load_bench()
    nominal, found, chosen = bench.stored_codes(fake_oscillator(bench))
    # band 9 counts 504 and 520 edges at vc_ml and vc_mid in the gain window
    trim = bench.calibration.trim_code(16)
    assert (nominal.band, nominal.trim) == (9, trim)
    assert len(found) == 1 and (chosen.band, chosen.trim) == (9, trim)


def test_loop_runs_the_stored_code_with_the_least_current():
    # band 9 at vc_mid runs fast enough that its gain count reads the first dcount above 16 where the
    # trim law steps, or one more, so the two readings store neighbouring trims
    bench = load_bench()
    trim_code = bench.calibration.trim_code
    dcount = next(count for count in range(16, 64) if trim_code(count) != trim_code(count + 1))
    window = bench.calibration.GAIN_CYCLES * bench.REF_PERIOD / bench.MODULUS
    extra = {(9, "mid"): (dcount - 16 + 0.5) / window}
    nominal, found, chosen = bench.stored_codes(fake_oscillator(bench, extra))
    low, high = sorted((trim_code(dcount), trim_code(dcount + 1)))
    assert nominal.band == 9 and nominal.trim == trim_code(dcount)
    assert sorted((result.band, result.trim) for result in found) == [(9, low), (9, high)]
    assert (chosen.band, chosen.trim) == (9, low)


def test_unreachable_rate_stops_the_bench():
    bench = load_bench()
    slow = {(band, tap): -20 / SEARCH_WINDOW for band in range(16) for tap in OFFSETS}
    with pytest.raises(SystemExit):
        bench.stored_codes(fake_oscillator(bench, slow))


def test_taps_of_the_kept_band_are_fetched_ahead():
    bench = load_bench()
    oscillator = fake_oscillator(bench)
    bench.stored_codes(oscillator)
    assert oscillator.fetched == [(9, tap) for tap in bench.RATIOS]


def test_prefetch_records_in_the_order_given(monkeypatch):
    import threading

    bench = load_bench()
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    ends = []
    others_done = threading.Event()

    class Timed(bench.Oscillator):
        def _open_loop(self, name, band, vctrl, tap=None):
            # the first point ends last, so the runs end out of order
            if tap == "lo":
                assert others_done.wait(timeout=10.0)
            ends.append(tap)
            if len(ends) == 2:
                others_done.set()
            wave = {f"v(x1.vc_{other})": [0.0, 1.0 + band + (tap == other)] for other in bench.RATIOS}
            return 1e6 * band + OFFSETS[tap], wave

    oscillator = Timed()
    points = [(3, "lo"), (3, "hi"), (4, "mid")]
    oscillator.prefetch(points, workers=3)
    assert ends[-1] == "lo"
    assert oscillator.frequency == {(3, "lo"): 3e6 - 8, (3, "hi"): 3e6 + 8, (4, "mid"): 4e6}
    assert oscillator.taps["mid"] == 6.0 and oscillator.taps["lo"] == 5.0
