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
