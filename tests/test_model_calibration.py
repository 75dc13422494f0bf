import numpy as np
import pytest

from model import calibration
from model.calibration import K0, calibrate, count, trim_code
from model.params import parse_params
from test_model import straight


def bands_at(centres, kvco=400e6):
    """Straight tuning curves with band b running at centres[b] on vc_mid."""
    values = straight(kvco=kvco)
    volts = values["oscillator"]["band0"]["vctrl_v"]
    mid = values["ladder"]["vc_mid"]
    for band, centre in enumerate(centres):
        values["oscillator"][f"band{band}"]["frequency_hz"] = [centre + kvco * (v - mid) for v in volts]
    return parse_params(values)


def spaced(first, ratio=1.05):
    return [first * ratio ** band for band in range(16)]


def test_count_floors_the_edges_in_the_window():
    params = bands_at(spaced(790e6 / 1.05 ** 6))
    assert count(params, 6, "mid", 8, 64) == 63
    assert count(params, 6, "mid", 8, 256) == 252
    assert count(params, 6, "mid", 5, 64) == 101


def test_code_above_is_kept_where_it_reaches_the_target_at_vc_ml():
    # band 6 counts 62 at vc_mid (780 MHz), and band 7 runs 783 MHz at vc_ml, counting 62 there
    params = bands_at(spaced(780e6 / 1.05 ** 6))
    result = calibrate(params, 8)
    assert (result.band, result.failed) == (7, False)
    assert result.counts[6, "mid"] == 62 and result.counts[7, "ml"] == 62
    # band 6 counts 64 at vc_mid (810 MHz), and band 7 runs 814.5 MHz at vc_ml, counting 65 there
    params = bands_at(spaced(810e6 / 1.05 ** 6))
    result = calibrate(params, 8)
    assert result.band == 6
    assert result.counts[6, "mid"] == 64 and result.counts[7, "ml"] == 65


def test_kept_band_that_misses_the_target_gives_way_to_its_neighbour():
    # band 7 counts 63 at vc_mid and band 8 counts 65 at vc_ml, so band 7 is kept, but its window ends below 800 MHz
    params = bands_at(spaced(790e6 / 1.05 ** 7))
    values = params.tables
    mid = params.ladder["mid"]
    for band, centre, kvco in ((7, 790e6, 10e6), (8, 815e6, 20e6)):
        curve = values["oscillator"][f"band{band}"]
        curve["frequency_hz"] = [centre + kvco * (v - mid) for v in curve["vctrl_v"]]
    params = parse_params(values)
    assert calibration.band_search(params, 8) == (7, 8)
    result = calibrate(params, 8)
    assert (result.band, result.failed) == (8, False)
    assert result.counts[7, "hi"] == 63


def test_bottom_and_top_bands():
    # band 1 runs 510 MHz at vc_ml, above the target, so band 0 is kept
    low = bands_at(spaced(520e6))
    result = calibrate(low, 5)
    assert (result.band, result.failed) == (0, False)
    high = bands_at(spaced(795e6 / 1.05 ** 15))
    result = calibrate(high, 8)
    assert (result.band, result.failed) == (15, False)


def test_unreachable_rate_fails_and_the_others_calibrate():
    # band 15 tops out at 790 MHz
    params = bands_at(spaced(760e6 / 1.05 ** 15), kvco=100e6)
    results = calibration.calibrate_all(params)
    assert results[8].failed and results[8].band == 15
    assert not any(results[n].failed for n in (5, 6, 7))


def test_trim_from_the_gain_count():
    params = bands_at(spaced(800e6 / 1.05 ** 10))
    result = calibrate(params, 8)
    step = params.ladder["mh"] - params.ladder["ml"]
    dcount = count(params, 10, "mh", 8, 256) - count(params, 10, "ml", 8, 256)
    assert result.dcount == dcount == pytest.approx(256 * 400e6 * step / 800e6, abs=1)
    assert result.trim + 1 == int(np.floor(K0 / dcount + 0.5))


@pytest.mark.parametrize("dcount, k0, trim", [
    (40, 100, 2), (41, 100, 1), (39, 100, 2), (25, 100, 3), (1, 100, 15), (0, 100, 15), (-3, 100, 15),
    (500, 100, 0), (3, 100, 15), (7, 100, 13),
])
def test_trim_law_rounds_halves_up_and_saturates(dcount, k0, trim):
    assert trim_code(dcount, k0) == trim
