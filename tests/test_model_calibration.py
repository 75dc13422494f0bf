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


def test_trim_from_the_gain_count_below_vc_mid():
    # band 10 counts 64 at vc_mid, band 11 runs 804 MHz at vc_ml, so band 11 is chosen and locks below vc_mid
    params = bands_at(spaced(800e6 / 1.05 ** 10))
    result = calibrate(params, 8)
    assert result.band == 11
    step = params.ladder["mid"] - params.ladder["ml"]
    cycles = calibration.GAIN_CYCLES
    assert calibration.gain_taps(count(params, 11, "mid", 8, cycles)) == ("ml", "mid")
    dcount = count(params, 11, "mid", 8, cycles) - count(params, 11, "ml", 8, cycles)
    assert result.dcount == dcount == pytest.approx(cycles * 400e6 * step / 800e6, abs=1)
    assert result.trim + 1 == int(np.floor(K0 / dcount + 0.5))


def test_gain_side_follows_the_vc_mid_gain_count():
    cycles = calibration.GAIN_CYCLES
    assert calibration.gain_taps(cycles + 1) == ("ml", "mid")
    assert calibration.gain_taps(cycles) == ("mid", "mh")
    assert calibration.gain_taps(cycles - 1) == ("mid", "mh")


# every code the logic can store

OFFSETS = {"lo": -8, "ml": -2, "mid": 0, "mh": 2, "hi": 8}


def synthetic(mid_counts, extra=None):
    """Exact counts of band b on a tap: mid_counts[b] + OFFSETS[tap] per 64 cycles, plus extra[(b, tap, cycles)]."""
    extra = extra or {}

    def exact(band, tap, cycles):
        return (mid_counts[band] + OFFSETS[tap]) * cycles / 64 + extra.get((band, tap, cycles), 0.0)
    return exact


def codes(found):
    return [calibration.code(result) for result in found]


LADDER = [56 + band for band in range(16)]

# the trims below follow the trim law at this K0, not the product's
K0_TEST = 76


def test_readings_of_a_window():
    assert calibration.readings(63.0) == (63,)
    assert calibration.readings(63.4) == (63, 64)
    assert calibration.readings(64 - 1e-12) == (64,)
    with pytest.raises(ValueError):
        calibration.readings(float("nan"))


def test_whole_counts_give_one_outcome():
    # band 8 counts 64 at vc_mid, band 9 counts 63 at vc_ml, and band 9 counts 504 and 520 at vc_ml and vc_mid
    found = calibration.outcomes_counts(synthetic(LADDER), 8, K0_TEST)
    assert codes(found) == [(9, 4, False)]
    assert found[0].dcount == 16


def test_one_ambiguous_gain_count_gives_two_trims():
    gain = calibration.GAIN_CYCLES
    found = calibration.outcomes_counts(synthetic(LADDER, {(9, "mid", gain): 0.5}), 8, K0_TEST)
    assert codes(found) == [(9, 3, False), (9, 4, False)]
    assert sorted(result.dcount for result in found) == [16, 17]


def test_one_ambiguous_window_above_gives_two_bands():
    # read 64 band 9 is chosen and counts below vc_mid, read 65 band 8 is kept and counts above it
    found = calibration.outcomes_counts(synthetic(LADDER, {(9, "ml", 64): 1.5}), 8, K0_TEST)
    assert codes(found) == [(8, 4, False), (9, 4, False)]
    assert [result.counts[result.band, "gain_low"] for result in found] == [512, 504]


def test_searched_band_counts_its_gain_where_it_locks():
    # band 8 is searched and kept, since band 9 counts 66 at vc_ml, and its vc_mid gain count reads
    # 512 or 513, so its gain is counted above vc_mid (512 to 528) or below it (496 to 513)
    steep = [64 + 4 * (band - 8) for band in range(16)]
    gain = calibration.GAIN_CYCLES
    found = calibration.outcomes_counts(synthetic(steep, {(8, "mid", gain): 0.5}), 8, K0_TEST)
    assert codes(found) == [(8, 3, False), (8, 4, False)]
    assert [(result.counts[8, "gain_low"], result.counts[8, "gain_high"]) for result in found] == [
        (496, 513), (512, 528)]


def test_readings_that_store_the_same_code_count_once():
    gain = calibration.GAIN_CYCLES
    extra = {(9, "mid", gain): 0.5, (9, "ml", gain): 0.5}
    found = calibration.outcomes_counts(synthetic(LADDER, extra), 8, K0_TEST)
    # dcount 15, 16 or 17 gives trim 4, 4 or 3, and the first reading of each code is kept
    assert sorted(result.dcount for result in found) == [16, 17]
    assert codes(found) == [(9, 3, False), (9, 4, False)]


def test_failed_reading_is_an_outcome():
    # band 15 tops out at 63.5 counts on vc_hi, so one reading fails and the other brackets
    slow = [40 + band for band in range(16)]
    found = calibration.outcomes_counts(synthetic(slow, {(15, "hi", 64): 63.5 - 63}), 8, K0_TEST)
    assert [(band, failed) for band, _, failed in codes(found)] == [(15, True), (15, False)]


def test_outcomes_hold_the_nominal_calibration():
    params = bands_at(spaced(780e6 / 1.05 ** 6))
    for modulus in calibration.MODULI:
        found = codes(calibration.outcomes(params, modulus))
        assert calibration.code(calibrate(params, modulus)) in found
        assert len(found) == len(set(found))


@pytest.mark.parametrize("dcount, k0, trim", [
    (40, 100, 2), (41, 100, 1), (39, 100, 2), (25, 100, 3), (1, 100, 15), (0, 100, 15), (-3, 100, 15),
    (500, 100, 0), (3, 100, 15), (7, 100, 13),
])
def test_trim_law_rounds_halves_up_and_saturates(dcount, k0, trim):
    assert trim_code(dcount, k0) == trim
