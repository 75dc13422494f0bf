import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer

import model.calibration as calibration
from harness import CODES, STATE, Closed, OUTPUTS
from reference import RATES, corner_files, load, outcomes, settling_files, variant
from startup import CHANGES, StartupError, settle_time

BIAS_CYCLES = 200
CALIBRATION_LIMIT = 9000
LOCK_LIMIT = 2000
HELD_CYCLES = 200
FREQUENCY_TOLERANCE = 0.002
SEARCH_WINDOW = 64
GAIN_WINDOW = 512
PAUSE_CYCLES = 10
SHORT_PAUSE = 6
LOCK_WINDOW = 32
AGE_WINDOWS = 16
ACQUIRE_WINDOWS = 32
RELOCK_BUDGET = 400
SETTLE_DWELL = 100
DRIFT_SAMPLES = 16
WARMING_STEP = 1e-4
STOP_CYCLES = 200
RETURN_BUDGET = 340
COUNT_STATES = {STATE[name] for name in ("SEARCH", "ABOVE", "BRACKET_LO", "BRACKET_HI", "GAIN_MID", "GAIN_SIDE",
                                         "DIVIDE", "STORE")}
# slowest settling to 20 ps after a write, ss at 1.71 V and -40 C (lock_settled_ss_cold)
SLOWEST_SETTLING = 2.64e-6
# a kick on vctrl that slips the ss_hot loop model at 500 MHz by exactly one cycle
KICK_FILE, KICK_RATE, KICK_VOLTS = "ss_hot", 0, 0.35


def report(bench, name):
    assert not bench.failures, f"{name}: {len(bench.failures)} failed checks, first: {bench.failures[0]}"


async def calibrate(bench):
    """Reset, release, and wait for the end of calibration."""
    await bench.start()
    cycles = await bench.until(lambda state: bench.internal("calibrated"), CALIBRATION_LIMIT)
    if cycles is None:
        bench.fail(f"calibration did not finish in {CALIBRATION_LIMIT} cycles")
    else:
        bench.dut._log.info(f"calibration took {cycles} cycles")
    settled = None if bench.search_start is None else bench.search_start - bench.released
    if settled is None or settled < BIAS_CYCLES:
        bench.fail(f"band search began {settled} cycles after release, before {BIAS_CYCLES} of bias settling")
    return cycles


def check_stores(bench, params, rates=RATES, expect_failed=()):
    """Stored band, trim and failed bit of each rate against the model's own search."""
    for rate in rates:
        stored = stored_codes(bench, rate)
        nominal, possible = outcomes(params, 5 + rate)
        if stored != nominal:
            if stored in possible:
                bench.dut._log.info(f"N = {5 + rate}: stored {stored}, model {nominal}, "
                                    "reachable by one count of window phase")
            else:
                bench.fail(f"N = {5 + rate}: stored (band, trim, failed) {stored}, model {nominal}, "
                           f"reachable {sorted(possible)}")
        if stored[2] != (rate in expect_failed):
            bench.fail(f"N = {5 + rate}: failed bit {stored[2]}, expected {rate in expect_failed}")


def stored_codes(bench, rate):
    dut = bench.dut
    band = int(dut.band_store[rate].value)
    trim = int(dut.trim_store[rate].value)
    failed = bool((int(dut.fail_store.value) >> rate) & 1)
    return band, trim, failed


async def acquire(bench, rate, label=""):
    """Wait for lock at rate, then check the codes in use, the flags and the frequency, and hold lock."""
    cycles = await bench.until(lambda state: state["lock"], LOCK_LIMIT)
    if cycles is None:
        bench.fail(f"{label}N = {5 + rate} did not lock in {LOCK_LIMIT} cycles")
        return None
    state = bench.state
    expected = stored_codes(bench, rate)
    if (state["band"], state["trim"]) != expected[:2] or state["n_sel"] != rate:
        bench.fail(f"{label}locked with band {state['band']}, trim {state['trim']}, n_sel {state['n_sel']}; "
                   f"stored for N = {5 + rate}: band {expected[0]}, trim {expected[1]}")
    if state["cal_fail"] or state["lol"]:
        bench.fail(f"{label}locked at N = {5 + rate} with cal_fail {state['cal_fail']}, lol {state['lol']}")
    for _ in range(HELD_CYCLES):
        await bench.step()
        if not bench.state["lock"] or bench.state["lol"]:
            bench.fail(f"{label}N = {5 + rate}: lock {bench.state['lock']}, lol {bench.state['lol']} "
                       "after lock")
            break
    target = (5 + rate) * bench.params.ref_frequency
    error = bench.loop.frequency_hz() / target - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        bench.fail(f"{label}N = {5 + rate}: lock flagged with the oscillator {100 * error:+.2f}% off")
    bench.dut._log.info(f"{label}N = {5 + rate} locked after {cycles} cycles, band {state['band']}, "
                        f"trim {state['trim']}")
    return cycles


def nominal(params):
    """The model's nominal (band, trim) of every rate, and the rates it fails."""
    found = [outcomes(params, 5 + rate)[0] for rate in RATES]
    return [codes[:2] for codes in found], [rate for rate, codes in zip(RATES, found) if codes[2]]


async def loaded(dut, params, rate=3, seed=1):
    """The model's nominal codes loaded by the back door in place of a calibration, then hold."""
    bench = Closed(dut, params, seed=seed)
    codes, failed = nominal(params)
    await bench.preload(codes, failed)
    if rate != 3:
        await bench.write(rate)
    return bench


async def startup(dut, params, expect_failed=()):
    bench = Closed(dut, params)
    if await calibrate(bench) is None:
        return bench
    check_stores(bench, params, expect_failed=expect_failed)
    return bench


# reset

@cocotb.test()
async def reset_outputs(dut):
    """Outputs known right after reset, through bias settling, and after a reset in operation."""
    bench = Closed(dut, load("synthetic"))
    await bench.start()
    await bench.run(300)

    bench.schedule(bench.period // 4, "rst_n", 0)
    bench.released = None
    await bench.step()
    await Timer(1, "ns")
    state, unknown = bench.sample()
    bench.check(state, unknown)
    expected = {"hold": 1, "en": 0, "lock": 0, "lol": 0, "cal_fail": 0, "pre_lo": 0, "pre_ml": 0, "pre_mid": 0,
                "pre_mh": 0, "pre_hi": 0}
    wrong = {name: state[name] for name, value in expected.items() if state[name] != value}
    if wrong:
        bench.fail(f"outputs in reset {wrong}, expected {expected}")
    await ReadOnly()
    await bench.step()
    bench.schedule(bench.period // 2 + 1, "rst_n", 1)
    bench.released = bench.cycle
    await bench.run(50)

    record = os.environ.get("LOGIC_RESET_RECORD")
    if record:
        with open(record, "w") as file:
            file.write(f"{bench.unknowns}\n")
    dut._log.info(f"unknown outputs counted: {bench.unknowns} over {len(OUTPUTS)} outputs")
    report(bench, "reset_outputs")


@cocotb.test()
async def constants_match_model(dut):
    """K0 and the preset wait of the logic are the model's."""
    k0, preset = int(dut.K0.value), int(dut.PRESET_CYCLES.value)
    assert k0 == calibration.K0, f"logic K0 = {k0}, model K0 = {calibration.K0}"
    assert preset == calibration.PRESET_CYCLES, \
        f"logic PRESET_CYCLES = {preset}, model PRESET_CYCLES = {calibration.PRESET_CYCLES}"


# start-up at each corner

def startup_case(corner):
    async def case(dut):
        params = load(corner)
        bench = await startup(dut, params)
        if not bench.failures:
            await acquire(bench, 3, "after calibration: ")
            for rate in (0, 1, 2):
                await bench.write(rate)
                await acquire(bench, rate)
        report(bench, f"startup_{corner}")

    case.__doc__ = f"start-up with the {corner} parameters: every rate calibrated as the model searches, and locked"
    return cocotb.test(name=f"startup_{corner}")(case)


for _corner in corner_files():
    globals()[f"startup_{_corner}"] = startup_case(_corner)


# counts taken in halves

def window_of(state):
    return GAIN_WINDOW if state in (STATE["GAIN_MID"], STATE["GAIN_SIDE"]) else SEARCH_WINDOW


async def pause_at(bench, rate, state, half, cycles=PAUSE_CYCLES, tries=None, limit=CALIBRATION_LIMIT):
    """Stop fref for cycles periods in the first or second half of the next count of state at rate.

    Gives the count of tries before the pause, or None where that count never came.
    """
    def inside(_):
        if bench.internal("rate_cal") != rate or bench.internal("state") != state or not bench.internal("counting"):
            return False
        if tries is not None and bench.internal("tries") != tries:
            return False
        window = window_of(state)
        return bench.internal("timer") == (3 * window // 4 if half == 1 else window // 4)

    if await bench.until(inside, limit) is None:
        bench.fail(f"no count of state {state} at N = {5 + rate} to pause in")
        return None
    tries = bench.internal("tries")
    bench.reference = False
    await bench.run(cycles)
    bench.reference = True
    return tries


@cocotb.test()
async def pause_in_counts(dut):
    """A 10-cycle reference pause in a search, bracket and gain count stores the codes the model finds
    without it, a pause in every try of a gain count fails that rate, and a 2 us stop restarts the count."""
    params = load("synthetic")
    bench = Closed(dut, params)
    await bench.start()
    plan = ((0, STATE["SEARCH"], 1), (0, STATE["BRACKET_LO"], 2), (0, STATE["GAIN_MID"], 1), (1, STATE["SEARCH"], 2),
            (1, STATE["BRACKET_HI"], 1), (1, STATE["GAIN_SIDE"], 2))
    for rate, state, half in plan:
        before = await pause_at(bench, rate, state, half)
        if before is None:
            break
        # halves apart take the count again at once, and the watchdog restarts it after a preset wait
        retaken = await bench.until(lambda _: bench.internal("tries") == before + 1
                                    or (not bench.internal("counting") and bench.internal("timer") > 60), 2 * GAIN_WINDOW)
        if retaken is None:
            bench.fail(f"N = {5 + rate}: a pause in half {half} of a count of state {state} was kept")
        else:
            how = "halves apart" if bench.internal("tries") == before + 1 else "watchdog"
            dut._log.info(f"N = {5 + rate}, state {state}, half {half}: count taken again after {retaken} cycles "
                          f"({how})")
    stored = await bench.until(lambda _: bench.internal("rate_cal") == 2, CALIBRATION_LIMIT)
    if stored is None:
        bench.fail("rates 0 and 1 not stored after the pauses")
    else:
        check_stores(bench, params, rates=(0, 1))

    for attempt in range(4):
        if await pause_at(bench, 2, STATE["GAIN_MID"], 1 + attempt % 2, cycles=SHORT_PAUSE, tries=attempt) is None:
            break
    if await bench.until(lambda _: bench.internal("rate_cal") == 3, CALIBRATION_LIMIT) is None:
        bench.fail("rate 2 not stored after a pause in every try")
    elif stored_codes(bench, 2)[2] is not True:
        bench.fail(f"N = 7 stored {stored_codes(bench, 2)} after a pause in each of four tries, not failed")

    tries = await pause_at(bench, 3, STATE["GAIN_SIDE"], 1, cycles=200)
    restarted = await bench.until(lambda _: not bench.internal("counting") and bench.internal("timer") > 60, 10)
    if restarted is None:
        bench.fail("count not restarted after fref stopped for 2 us")
    elif bench.internal("tries") != tries:
        bench.fail("a stopped reference was taken as a count whose halves disagree")
    if await bench.until(lambda _: bench.internal("calibrated"), CALIBRATION_LIMIT) is None:
        bench.fail("calibration did not end after fref stopped")
    else:
        check_stores(bench, params, rates=(3,))
    report(bench, "pause_in_counts")


# lock only once settled

def settled_after(bench, start):
    """Time from the fref edge of cycle start to the last detector offset outside 20 ps of final."""
    period = bench.period * 1e-12
    stop = bench.cycle * period
    # the last fref edge can still lack its fdiv edge where fdiv lags
    ref = [edge for edge in bench.ref_seen if start * period < edge <= stop - period]
    div = [edge for edge in bench.div_seen if start * period < edge]
    return settle_time(ref, div, start * period, period)


async def relock_settled(bench, start, label, budget=RELOCK_BUDGET, watch=None):
    """Lock after cycle start within budget cycles and never before the phase is within 20 ps of final.

    watch(state), where given, sees every cycle up to lock. Gives (cycles to lock, settling time in s),
    or None.
    """
    def locked(state):
        if watch is not None:
            watch(state)
        return state["lock"]

    if await bench.until(locked, LOCK_LIMIT) is None:
        bench.fail(f"{label}: no lock within {LOCK_LIMIT} cycles")
        return None
    cycles = bench.cycle - start
    for _ in range(SETTLE_DWELL):
        await bench.step()
        if not bench.state["lock"]:
            bench.fail(f"{label}: lock fell after {cycles} cycles")
            return None
    try:
        settle = settled_after(bench, start)
    except StartupError as error:
        bench.fail(f"{label}: {error}")
        return None
    period = bench.period * 1e-12
    if cycles * period < settle:
        bench.fail(f"{label}: lock after {cycles * period * 1e6:.2f} us, phase within 20 ps only after "
                   f"{settle * 1e6:.2f} us")
    if cycles > budget:
        bench.fail(f"{label}: lock after {cycles} cycles, over the budget of {budget}")
    bench.dut._log.info(f"{label}: lock after {cycles * period * 1e6:.2f} us, within 20 ps after "
                        f"{settle * 1e6:.2f} us")
    return cycles, settle


def settled_case(name):
    async def case(dut):
        params = load(name)
        bench = await loaded(dut, params)
        found = [await relock_settled(bench, bench.cycle, f"{name} from the load of 800 MHz")]
        for start, end in CHANGES:
            await bench.write(end)
            found.append(await relock_settled(bench, bench.cycle, f"{name} {100 * (5 + start)} to "
                                                                  f"{100 * (5 + end)} MHz"))
        if None not in found:
            period = bench.period * 1e-12
            least = min(cycles * period - settle for cycles, settle in found)
            dut._log.info(f"{name}: lock after {min(c for c, _ in found)} to {max(c for c, _ in found)} cycles, "
                          f"settled after at most {max(s for _, s in found) * 1e6:.2f} us, least margin "
                          f"{least * 1e6:.2f} us")
        report(bench, f"lock_settled_{name}")

    case.__doc__ = f"lock never before the phase is within 20 ps of final, every rate change, {name} parameters"
    return cocotb.test(name=f"lock_settled_{name}")(case)


for _name in settling_files():
    globals()[f"lock_settled_{_name}"] = settled_case(_name)


async def reference_back(bench):
    """fref restarted: lock returns settled, lol stays up, and no rate is stale."""
    bench.reference = True
    await relock_settled(bench, bench.cycle, "after fref returned")
    if not bench.state["lol"]:
        bench.fail("lol cleared when lock returned")
    if bench.internal("stale"):
        bench.fail(f"stale rates {bench.internal('stale'):04b} after a stopped reference")


@cocotb.test()
async def reference_returns(dut):
    """fref stops for 2 us at 700 MHz and returns: lol is set and stays, lock returns once settled without
    a write, and no rate is made stale."""
    params = load("tt")
    bench = await loaded(dut, params, rate=2)
    await acquire(bench, 2)
    bench.reference = False
    await bench.run(200)
    if bench.state["lock"] or not bench.state["lol"]:
        bench.fail(f"fref stopped 2 us: lock {bench.state['lock']}, lol {bench.state['lol']}")
    await reference_back(bench)
    report(bench, "reference_returns")


@cocotb.test()
async def reference_returns_stale(dut):
    """Every rate stale after a monitor trip at 800 MHz, then fref stopped for 2 us: the codes in use are reloaded
    with no search, lock returns once settled and within 3.4 us of fref, and the next write searches that rate."""
    for name in (name for name in corner_files() if name != "synthetic"):
        params = load(name)
        bench = await loaded(dut, params)
        await acquire(bench, 3, f"{name}: ")
        bench.drift_expected = True
        bench.monitor_forced = (0, 1)
        await bench.until(lambda state: state["drift"], DRIFT_SAMPLES + 10)
        bench.monitor_forced = None
        if not bench.state["drift"] or not bench.state["lock"] or bench.internal("stale") != 15:
            bench.fail(f"{name}: monitor trip in lock left drift {bench.state['drift']}, lock "
                       f"{bench.state['lock']}, stale rates {bench.internal('stale'):04b}")
            report(bench, f"reference_returns_stale ({name})")
        codes = {code: bench.state[code] for code in CODES}

        bench.reference = False
        await bench.run(STOP_CYCLES)
        if bench.state["lock"] or not bench.state["lol"]:
            bench.fail(f"{name}: fref stopped 2 us: lock {bench.state['lock']}, lol {bench.state['lol']}")
        bench.reference = True
        returned = bench.cycle
        seen = {"moved": set(), "counted": set(), "releases": 0, "hold": bench.state["hold"]}

        def watch(state):
            seen["moved"] |= {code for code in CODES if state[code] != codes[code]}
            if bench.internal("state") in COUNT_STATES or bench.internal("counting"):
                seen["counted"].add(bench.internal("state"))
            if seen["hold"] and not state["hold"]:
                seen["releases"] += 1
            seen["hold"] = state["hold"]

        label = f"{name}: fref back at a stale rate"
        found = await relock_settled(bench, returned, label, RETURN_BUDGET, watch)
        if seen["moved"] or seen["counted"] or seen["releases"] != 1:
            bench.fail(f"{label}: codes changed {sorted(seen['moved'])}, count states {sorted(seen['counted'])}, "
                       f"{seen['releases']} releases of hold")
        if not bench.state["lol"] or not bench.state["drift"] or bench.internal("stale") != 15:
            bench.fail(f"{label}: lol {bench.state['lol']}, drift {bench.state['drift']}, stale rates "
                       f"{bench.internal('stale'):04b} after lock returned")
        if found is not None:
            dut._log.info(f"{label}: band {codes['band']} trim {codes['trim']} reloaded, lock {found[0]} cycles "
                          "after fref returned")
        await searched_again(bench, 3, params)
        report(bench, f"reference_returns_stale ({name})")


@cocotb.test()
async def reference_returns_after_slip(dut):
    """One slip in lock not yet aged out, then fref stopped for 2 us so that the first window after its return
    spans the stop: lol is set by the watchdog alone and no rate is made stale."""
    bench = await loaded(dut, load("tt"), rate=2)
    await acquire(bench, 2)
    bench.drop_edges = 1
    if await bench.until(lambda state: not state["lock"], 2 * LOCK_WINDOW) is None:
        bench.fail("no slip after a dropped fdiv edge")
    if await bench.until(lambda state: state["lock"], LOCK_LIMIT) is None:
        bench.fail("no lock after the slip")
    if bench.internal("slips") != 1:
        bench.fail(f"slips {bench.internal('slips')} before the stop, 1 expected")

    # the window then ends on the second rising fref edge after the return, a cycle before the watchdog flag
    await bench.until(lambda _: bench.internal("window_timer") == 1, LOCK_WINDOW + 1)
    bench.reference = False
    await bench.run(STOP_CYCLES)
    await reference_back(bench)
    report(bench, "reference_returns_after_slip")


# loss of lock only from lock

@cocotb.test()
async def relock_slips(dut):
    """Slips before lock leave lol low, a slip in lock ages out, and two slips in lock set lol."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await acquire(bench, 3)
    await bench.write(0)
    if await bench.until(lambda state: not state["hold"], 200) is None:
        bench.fail("hold not released after the write")
    for _ in range(2):
        bench.drop_edges = 1
        await bench.run(LOCK_WINDOW)
    if bench.internal("clean") or bench.internal("windows") < 2:
        bench.fail(f"first windows not slipped: clean {bench.internal('clean')}, windows {bench.internal('windows')}")
    await acquire(bench, 0, "relock after two slipped windows: ")

    for round in range(2):
        bench.drop_edges = 1
        await bench.run(2 * LOCK_WINDOW)
        if bench.state["lock"] or bench.state["lol"]:
            bench.fail(f"one slip in lock: lock {bench.state['lock']}, lol {bench.state['lol']}")
        await acquire(bench, 0, f"relock after slip {round + 1}: ")
        await bench.run(AGE_WINDOWS * LOCK_WINDOW)

    bench.drop_edges = 1
    await bench.run(LOCK_WINDOW)
    bench.drop_edges = 1
    await bench.run(LOCK_WINDOW + 2)
    if not bench.state["lol"] or bench.state["lock"]:
        bench.fail(f"two slips in lock: lock {bench.state['lock']}, lol {bench.state['lol']}")
    if not bench.internal("stale") & 1:
        bench.fail("500 MHz not marked for a new search after lol")
    report(bench, "relock_slips")


@cocotb.test()
async def slip_relock_settled(dut):
    """vctrl knocked 0.35 V up in lock at ss_hot, 500 MHz, so that the loop slips one cycle: lock falls, lol stays
    low, and lock returns only after clean windows that cover the slowest settling and once the phase is within
    20 ps."""
    params = load(KICK_FILE)
    bench = await loaded(dut, params, rate=KICK_RATE)
    await acquire(bench, KICK_RATE)
    label = f"{KICK_FILE}, N = {5 + KICK_RATE}, vctrl {1000 * KICK_VOLTS:+.0f} mV"

    # the kick comes as a window starts, so that the slip falls inside that window
    await bench.until(lambda _: bench.internal("window_timer") == LOCK_WINDOW - 1, LOCK_WINDOW + 1)
    start = bench.cycle
    bench.loop.vctrl += KICK_VOLTS
    bench.loop.vzero += KICK_VOLTS
    fell = await bench.until(lambda state: not state["lock"] or state["lol"], 2 * LOCK_WINDOW)
    if fell is None or bench.state["lol"]:
        bench.fail(f"{label}: no slip, or lol at once (lol {bench.state['lol']})")
        report(bench, "slip_relock_settled")
    fell += start

    lost = []
    found = await relock_settled(bench, start, label,
                                 watch=lambda state: lost.append(bench.cycle) if state["lol"] else None)
    if lost:
        bench.fail(f"{label}: lol set {lost[0] - start} cycles after the kick")
    if found is not None:
        back = (start + found[0] - fell) * bench.period * 1e-12
        if back < SLOWEST_SETTLING:
            bench.fail(f"{label}: lock back {back * 1e6:.2f} us after it fell, under the slowest settling of "
                       f"{SLOWEST_SETTLING * 1e6:.2f} us")
        dut._log.info(f"{label}: lock fell {fell - start} cycles after the kick and came back {back * 1e6:.2f} us "
                      "later")
    if bench.internal("stale"):
        bench.fail(f"{label}: stale rates {bench.internal('stale'):04b} after one slip")
    report(bench, "slip_relock_settled")


@cocotb.test()
async def acquisition_timeout(dut):
    """A code that cannot lock: lol after the acquisition timeout, and the rate marked for a new search."""
    params = load("synthetic")
    bench = Closed(dut, params)
    codes, failed = nominal(params)
    codes[3] = (0, codes[3][1])
    await bench.preload(codes, failed, 3)
    released = await bench.until(lambda state: not state["hold"], 200)
    lost = await bench.until(lambda state: state["lol"] or state["lock"], ACQUIRE_WINDOWS * LOCK_WINDOW + 100)
    if lost is None or bench.state["lock"]:
        bench.fail(f"band 0 at 800 MHz: lol {bench.state['lol']}, lock {bench.state['lock']} "
                   f"{ACQUIRE_WINDOWS * LOCK_WINDOW + 100} cycles after release")
    elif lost < ACQUIRE_WINDOWS * LOCK_WINDOW - 2:
        bench.fail(f"lol {lost} cycles after release, before the timeout")
    else:
        dut._log.info(f"timeout: lol {lost} cycles after release {released}")
    if not bench.internal("stale") & 8:
        bench.fail("800 MHz not marked for a new search after the timeout")
    await searched_again(bench, 3, params)
    report(bench, "acquisition_timeout")


# recovery

async def searched_again(bench, rate, params):
    """Write rate, see it searched again and stored as the model finds it, then lock with the new codes."""
    await bench.write(rate)
    await bench.run(2)
    if bench.state["lol"] or bench.state["drift"]:
        bench.fail(f"lol {bench.state['lol']}, drift {bench.state['drift']} after the write")
    if not bench.internal("single") or bench.internal("rate_cal") != rate:
        bench.fail(f"N = {5 + rate} not searched again after the write")
        return
    if await bench.until(lambda _: not bench.internal("single"), CALIBRATION_LIMIT) is None:
        bench.fail(f"search of N = {5 + rate} did not end")
        return
    check_stores(bench, params, rates=(rate,))
    if bench.internal("stale") & (1 << rate):
        bench.fail(f"N = {5 + rate} still stale after its search")
    await acquire(bench, rate, "after the search: ")


@cocotb.test()
async def band_lost_recovered(dut):
    """The band in use stops reaching 800 MHz while locked: drift, then lol, and one write searches again
    and locks without reset."""
    bench = await loaded(dut, load("synthetic"))
    await acquire(bench, 3)
    bench.drift_expected = True
    cycles = await warm(bench, lambda state: state["lol"])
    if cycles is None:
        bench.fail(f"no lol with every band scaled by {bench.loop.band_scale:.3f}")
    elif not bench.state["drift"]:
        bench.fail("band lost without drift")
    old = bench.state["band"]
    scale = bench.loop.band_scale
    dut._log.info(f"lol after {cycles} cycles of warming at band scale {scale:.4f}, band {old}")
    await searched_again(bench, 3, variant(scale=scale))
    if bench.state["band"] <= old:
        bench.fail(f"band {bench.state['band']} after the search, not above {old}")
    report(bench, "band_lost_recovered")


@cocotb.test()
async def warmed_at_500(dut):
    """The die warms at 500 MHz until the monitor trips; the next write, to 800 MHz, searches that rate."""
    bench = await loaded(dut, load("synthetic"), rate=0)
    await acquire(bench, 0)
    bench.drift_expected = True
    if await warm(bench, lambda state: state["drift"]) is None:
        bench.fail("no drift at 500 MHz")
    scale = bench.loop.band_scale
    dut._log.info(f"drift at 500 MHz, band scale {scale:.4f}")
    await searched_again(bench, 3, variant(scale=scale))
    report(bench, "warmed_at_500")


# drift monitor

async def warm(bench, until, limit=20000, step=WARMING_STEP):
    """Lower every band's frequency a little each cycle, as a warming die, until until(state) holds."""
    for count in range(limit):
        bench.loop.band_scale -= step
        await bench.step()
        if until(bench.state):
            return count + 1
    return None


@cocotb.test()
async def drift_monitor(dut):
    """A short monitor pulse in lock and the outer taps during calibration leave drift low; vctrl past the
    high tap in lock sets drift, marks every rate stale, and a write clears it."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await acquire(bench, 3)
    bench.monitor_forced = (0, 1)
    await bench.run(DRIFT_SAMPLES - 4)
    bench.monitor_forced = None
    await bench.run(20)
    bench.drift_expected = True
    cycles = await warm(bench, lambda state: state["drift"])
    if cycles is None:
        bench.fail(f"no drift with every band scaled by {bench.loop.band_scale:.3f}")
    else:
        low, high = params.monitor
        dut._log.info(f"drift after {cycles} cycles of warming, band scale {bench.loop.band_scale:.4f}, "
                      f"vctrl {bench.loop.vctrl:.3f} V against the high tap {high:.3f} V")
        if not bench.state["lock"]:
            bench.fail("lock fell before drift was set")
        if bench.internal("stale") != 15:
            bench.fail(f"stale rates {bench.internal('stale'):04b} after drift, not every rate")
    await bench.run(10)
    if not bench.state["drift"]:
        bench.fail("drift not sticky")
    await bench.write(3)
    await bench.run(2)
    if bench.state["drift"]:
        bench.fail("drift still set after a write")
    report(bench, "drift_monitor")


# band search at the edges of the bank

@cocotb.test()
async def rate_between_bands(dut):
    """800 MHz midway between two bands at vc_mid: either band kept if it brackets, then lock."""
    centres = [float(band.frequency(0.846)) for band in load("synthetic").bands]
    scale = 800e6 / np.sqrt(centres[10] * centres[11])
    params = variant(scale=scale)
    bench = await startup(dut, params)
    band = stored_codes(bench, 3)[0]
    if band not in (10, 11):
        bench.fail(f"N = 8 midway between bands 10 and 11 kept band {band}")
    await acquire(bench, 3)
    report(bench, "rate_between_bands")


@cocotb.test()
async def lowest_band(dut):
    """500 MHz just under band 0 at vc_mid: band 0 found and locked."""
    params = variant(scale=505e6 / 420e6)
    nominal, _ = outcomes(params, 5)
    assert nominal[0] == 0, f"case built wrongly: the model keeps band {nominal[0]} for N = 5"
    bench = await startup(dut, params)
    await bench.write(0)
    await acquire(bench, 0)
    if bench.state["band"] != 0:
        bench.fail(f"N = 5 locked in band {bench.state['band']}, not 0")
    report(bench, "lowest_band")


@cocotb.test()
async def highest_band(dut):
    """800 MHz just over band 15 at vc_mid: band 15 found without a count above it, and locked."""
    centre = float(load("synthetic").bands[15].frequency(0.846))
    params = variant(scale=795e6 / centre)
    nominal, _ = outcomes(params, 8)
    assert nominal[0] == 15, f"case built wrongly: the model keeps band {nominal[0]} for N = 8"
    bench = Closed(dut, params)
    bench.visited = set()
    await calibrate(bench)
    check_stores(bench, params)
    if (STATE["ABOVE"], 3) in bench.visited:
        bench.fail("a code above band 15 was counted for N = 8, where the model counts none")
    await acquire(bench, 3)
    if bench.state["band"] != 15:
        bench.fail(f"N = 8 locked in band {bench.state['band']}, not 15")
    report(bench, "highest_band")


@cocotb.test()
async def rate_out_of_reach(dut):
    """800 MHz above band 15 at vc_hi: cal_fail for N = 8 only and from the first cycle after its write, the
    other rates lock, and N = 8 is searched again at its next write."""
    params = variant(scale=0.62)
    nominal, _ = outcomes(params, 8)
    assert nominal[2], "case built wrongly: the model calibrates N = 8"
    bench = await startup(dut, params, expect_failed=(3,))
    if not bench.failures:
        await bench.run(2)
        if bench.state["cal_fail"] != 1:
            bench.fail("cal_fail low with N = 8 in use after its calibration failed")
        for rate in (0, 1, 2):
            await bench.write(rate)
            await acquire(bench, rate)
        await bench.write(3)
        await bench.step()
        if bench.state["cal_fail"] != 1:
            bench.fail("cal_fail low in the first cycle after N = 8 was written again")
        if not bench.internal("single"):
            bench.fail("N = 8, which failed calibration, not searched again at its write")
        await bench.run(3)
        if bench.state["cal_fail"] != 1:
            bench.fail("cal_fail low after N = 8 was written again")
        held = await bench.until(lambda state: state["lock"], 3000)
        if held is not None:
            bench.fail(f"lock flagged at N = 8, which no band reaches, after {held} cycles")
        if not bench.state["cal_fail"]:
            bench.fail("cal_fail low after N = 8 was searched again")
        await bench.write(0)
        await bench.step()
        if bench.state["cal_fail"]:
            bench.fail("cal_fail still high in the first cycle after a write of N = 5")
    report(bench, "rate_out_of_reach")


@cocotb.test()
async def trim_saturation(dut):
    """A flat tuning curve saturates the trim at 15 and a steep one at 0, as the model rounds them."""
    flat = variant(shape=lambda x: 1 + 0.1 * np.sign(x) * np.abs(x / 0.36) ** 3, points=41)
    steep = variant(shape=lambda x: 1 + 0.25 * np.tanh(x / 0.04), points=41)
    for name, params, trim in (("flat", flat, 15), ("steep", steep, 0)):
        nominal = [outcomes(params, 5 + rate)[0] for rate in RATES]
        assert any(codes[1] == trim for codes in nominal), \
            f"case built wrongly: the {name} curves give trims {[codes[1] for codes in nominal]}"
        bench = await startup(dut, params)
        trims = [stored_codes(bench, rate)[1] for rate in RATES]
        dut._log.info(f"{name} curves: trims {trims}, model {[codes[1] for codes in nominal]}")
        if trim not in trims:
            bench.fail(f"{name} curves: no rate reached trim {trim}, trims {trims}")
        report(bench, f"trim_saturation ({name})")


# gain counted where the band locks

GAIN_SIDE_BAND = 10


def gain_side_params(edges):
    """The synthetic bands made twice as steep below vc_mid as above it, scaled so that band 10 counts
    edges at vc_mid over a gain window at N = 8."""
    shape = lambda x: 1 + np.where(x < 0, 0.36 * x, 0.18 * x)
    mid = load("synthetic").ladder["mid"]
    centre = float(variant(shape=shape, points=41).bands[GAIN_SIDE_BAND].frequency(mid))
    return variant(shape=shape, points=41, scale=800e6 * edges / (GAIN_WINDOW * centre))


@cocotb.test()
async def gain_side(dut):
    """N = 8 with its band's vc_mid gain count one edge over 512 stores the trim of the gain below vc_mid,
    and one edge under 512 the trim of the gain above it."""
    cases = {"below": gain_side_params(GAIN_WINDOW + 1.1), "above": gain_side_params(GAIN_WINDOW - 1.1)}
    trims = {}
    for side, params in cases.items():
        exact = calibration.exact_count(params, GAIN_SIDE_BAND, "mid", 8, GAIN_WINDOW)
        _, possible = outcomes(params, 8)
        assert {band for band, _, _ in possible} == {GAIN_SIDE_BAND}, \
            f"case built wrongly: N = 8 can store {sorted(possible)}"
        assert all(calibration.gain_taps(reading) == calibration.GAIN_TAPS[side]
                   for reading in calibration.readings(exact)), f"case built wrongly: {exact:.2f} edges at vc_mid"
        trims[side] = {trim for _, trim, _ in possible}
    assert not trims["below"] & trims["above"], f"case built wrongly: trims {trims} on both sides"

    for side, params in cases.items():
        bench = await startup(dut, params)
        if not bench.failures:
            middle, below = bench.internal("gain_middle"), bench.internal("gain_below")
            trim = stored_codes(bench, 3)[1]
            dut._log.info(f"gain {side} vc_mid: {middle} edges at vc_mid, trim {trim}, model trims "
                          f"{sorted(trims[side])}")
            if below != (side == "below"):
                bench.fail(f"{middle} edges at vc_mid, gain counted {'below' if below else 'above'} vc_mid")
            if trim not in trims[side]:
                bench.fail(f"{middle} edges at vc_mid: trim {trim} stored, the gain {side} vc_mid gives "
                           f"{sorted(trims[side])}")
            await acquire(bench, 3)
        report(bench, f"gain_side ({side})")


# register writes

@cocotb.test()
async def writes_during_calibration(dut):
    """Writes during calibration change nothing until it ends; the last one is loaded."""
    params = load("synthetic")
    bench = Closed(dut, params)
    await bench.start()
    for cycles, rate in ((100, 1), (1500, 2), (2500, 0), (1500, 1)):
        await bench.run(cycles)
        if bench.internal("calibrated"):
            bench.fail(f"calibration ended before the write of N = {5 + rate}")
        await bench.write(rate)
    finished = await bench.until(lambda state: bench.internal("calibrated"), CALIBRATION_LIMIT)
    if finished is None:
        bench.fail("calibration did not finish after writes")
    else:
        await bench.write(2)
        check_stores(bench, params)
        await acquire(bench, 2)
    report(bench, "writes_during_calibration")


@cocotb.test()
async def write_during_acquisition(dut):
    """A write before lock restarts acquisition with the new rate's codes."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    released = await bench.until(lambda state: not state["hold"], 100)
    if released is None:
        bench.fail("hold not released after calibration")
    await bench.run(20)
    if bench.state["lock"]:
        bench.fail("lock flagged 20 cycles after release")
    await bench.write(0)
    await bench.run(2)
    if not bench.state["hold"] or bench.state["lock"]:
        bench.fail(f"after a write in acquisition: hold {bench.state['hold']}, lock {bench.state['lock']}")
    await acquire(bench, 0)
    report(bench, "write_during_acquisition")


@cocotb.test()
async def writes_repeated(dut):
    """Writes back to back and during the reload: the last rate wins, lock stays low until it locks."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await acquire(bench, 3)
    await bench.write(1)
    await bench.write(2)
    await bench.run(3)
    await bench.write(0)
    await bench.run(10)
    await bench.write(2)
    for _ in range(30):
        await bench.step()
        if bench.state["lock"] or bench.state["lol"]:
            bench.fail(f"lock {bench.state['lock']}, lol {bench.state['lol']} during the reload")
            break
    await acquire(bench, 2)
    report(bench, "writes_repeated")


@cocotb.test()
async def rate_change_500_to_800(dut):
    """From lock at 500 MHz to 800 MHz with the stored code: lock drops at the write and returns."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await bench.write(0)
    await acquire(bench, 0)
    await bench.write(3)
    await bench.step()
    if bench.state["lock"]:
        bench.fail("lock still high one cycle after the write")
    cycles = await acquire(bench, 3)
    if cycles is not None:
        dut._log.info(f"500 to 800 MHz: lock flagged {cycles + 2} cycles after the write")
    report(bench, "rate_change_500_to_800")


@cocotb.test()
async def synchronous_writer(dut):
    """A writer clocked by fref changes cfg_we and cfg_rate 100 ps after the rising edge: the next edge takes
    exactly that write."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await acquire(bench, 3)
    for rate in (1, 2):
        bench.schedule(100, "cfg_rate", rate)
        bench.schedule(100, "cfg_we", 1)
        bench.schedule(bench.period + 100, "cfg_we", 0)
        await bench.step()
        await bench.step()
        if bench.internal("rate") != rate or not bench.state["hold"]:
            bench.fail(f"write of N = {5 + rate}: rate {bench.internal('rate')}, hold {bench.state['hold']}")
        await acquire(bench, rate)
    report(bench, "synchronous_writer")


@cocotb.test()
async def illegal_state(dut):
    """An illegal sequencer state in lock returns to bias settling with hold asserted and calibrates again."""
    bench = await loaded(dut, load("synthetic"))
    await acquire(bench, 3)
    await Timer(1, "ps")
    dut.state.value = 13
    await ReadOnly()
    await bench.step()
    await bench.step()
    if not bench.state["hold"] or bench.state["lock"] or bench.internal("state") != STATE["BIAS"]:
        bench.fail(f"after an illegal state: hold {bench.state['hold']}, lock {bench.state['lock']}, "
                   f"state {bench.internal('state')}")
    if await bench.until(lambda _: bench.internal("state") == STATE["SEARCH"], BIAS_CYCLES + 10) is None:
        bench.fail("no calibration after the illegal state")
    elif not bench.state["hold"] or bench.internal("calibrated"):
        bench.fail("search with hold low or the old calibration kept")
    report(bench, "illegal_state")


# lock detector

@cocotb.test()
async def reference_stopped(dut):
    """fref stops for 1 us: the fdiv watchdog sets lol and drops lock; lol stays until a write."""
    params = load("synthetic")
    bench = await loaded(dut, params)
    await acquire(bench, 3)
    bench.reference = False
    seen = await bench.until(lambda state: state["lol"] and not state["lock"], 100)
    if seen is None:
        bench.fail("lol not set or lock not dropped within 100 reference periods of fref stopping")
    else:
        dut._log.info(f"lol set {seen} reference periods after fref stopped")
        await bench.run(100 - seen)
    bench.reference = True
    await bench.run(300)
    if not bench.state["lol"]:
        bench.fail("lol cleared after fref restarted")
    await bench.write(3)
    await bench.run(2)
    if bench.state["lol"]:
        bench.fail("lol still set after a write")
    await acquire(bench, 3, "after restart: ")
    report(bench, "reference_stopped")


def off_frequency_case(offset):
    async def case(dut):
        params = load("synthetic")
        bench = await loaded(dut, params)
        await acquire(bench, 3)
        bench.synthetic_period = round(bench.period / (1 + offset))
        lost = await bench.until(lambda state: state["lol"], 1500)
        if lost is None:
            bench.fail(f"fdiv {100 * offset:+.1f}% off for 1500 cycles without lol")
        else:
            dut._log.info(f"fdiv {100 * offset:+.1f}% off: lol after {lost} cycles")
        report(bench, f"off_frequency {offset}")

    case.__doc__ = f"fdiv {100 * offset:+.1f}% off the reference after lock: lol set"
    return case


off_frequency_0p5 = cocotb.test(name="off_frequency_0p5")(off_frequency_case(0.005))
off_frequency_2 = cocotb.test(name="off_frequency_2")(off_frequency_case(-0.02))


@cocotb.test()
async def fdiv_edge_sweep(dut):
    """fdiv delayed -4 to +4 ns around the fref edge with 0.2 ns rms jitter: no slip, lock held."""
    params = load("synthetic")
    bench = await loaded(dut, params, seed=7)
    await acquire(bench, 3)
    bench.jitter_ps = 200.0
    for offset in (-4000, -3000, -2000, -1000, -500, -200, 0, 200, 500, 1000, 2000, 3000, 4000):
        bench.offset_ps = offset
        for _ in range(96):
            await bench.step()
            if not bench.state["lock"] or bench.state["lol"] or bench.internal("slips"):
                bench.fail(f"fdiv at {offset / 1000:+.1f} ns: lock {bench.state['lock']}, "
                           f"lol {bench.state['lol']}, slips {bench.internal('slips')}")
                break
    report(bench, "fdiv_edge_sweep")
