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
    assert (nominal.band, nominal.trim) == (9, 4)
    assert len(found) == 1 and (chosen.band, chosen.trim) == (9, 4)


def test_loop_runs_the_stored_code_with_the_least_current():
    # half an edge more on band 9 at vc_mid in the 512-cycle gain window reads dcount 16 or 17
    bench = load_bench()
    window = bench.calibration.GAIN_CYCLES * bench.REF_PERIOD / bench.MODULUS
    nominal, found, chosen = bench.stored_codes(fake_oscillator(bench, {(9, "mid"): 0.5 / window}))
    assert (nominal.band, nominal.trim) == (9, 4)
    assert sorted((result.band, result.trim) for result in found) == [(9, 3), (9, 4)]
    assert (chosen.band, chosen.trim) == (9, 3)


def test_unreachable_rate_stops_the_bench():
    bench = load_bench()
    slow = {(band, tap): -20 / SEARCH_WINDOW for band in range(16) for tap in OFFSETS}
    with pytest.raises(SystemExit):
        bench.stored_codes(fake_oscillator(bench, slow))
