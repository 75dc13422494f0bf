import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import filter as filter_fit  # noqa: E402
import pump as pump_bench  # noqa: E402
from hebe import measure, sim  # noqa: E402
from hebe.pump import sweep_charge_delay  # noqa: E402
from hebe.netlist import device_count  # noqa: E402
from model import calibration, compare  # noqa: E402
from model.params import ModelError, Params, Tuning  # noqa: E402

MODULUS = 8
TARGET = 800e6
REF_PERIOD = 10e-9
REF_EDGE = 250e-12
HOLD_RELEASE = 30e-9
# fdiv leads its settled offset by this much at release
PHASE_ERROR = 300e-12
SECANT_STEPS = 2
# Every run of this bench takes at most 12.5 ps steps. At 25 ps the closed loop wandered by 5 to
# 10 ps over about 1 us at ff_cold and tt, and ff_cold locked 8 mV higher.
LOOP_STEP = 12.5e-12
# From the model's quiet start the model settles under SETTLED_DRIFT within 0.56 to 0.69 us at the
# three corners, so the 40 cycles before the step begin about 0.1 us after that.
STEP_AT = 1.15e-6
STEP = 100e-12
# The end of the run lies in the step's slow tail (4 to 10 ps off in the model), so the static
# phase error and the spur are read before the step, and the end is judged for lock only. 70
# cycles after the step the offset moved 2.0 to 4.6 ps in 20 cycles at the three corners.
AFTER_STEP = 0.7e-6
SETTLED_DRIFT = 2e-12
# reset overlap of the model's start, before the loop has shown its own
START_RESET = 150e-12
LOCK_CYCLES = 20
SPUR_CYCLES = 40
RATIOS = {"lo": 0.30, "ml": 0.42, "mid": 0.47, "mh": 0.52, "hi": 0.64}
# a bond wire and pin in series with vdda, and on-chip MIM decoupling (eight 79 x 79 um plates)
PACKAGE = "--package" in sys.argv[1:]
PACKAGE_R, PACKAGE_L, DECAP_PLATES, DECAP_SIDE = 0.5, 1e-9, 8, 79


def reference_source(edges, vdd, stop):
    """PWL points of a 50% duty reference whose rising edges cross mid-swing at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_EDGE / 2
        fall = rise + REF_PERIOD / 2
        if rise <= points[-1][0] or fall + REF_EDGE > stop:
            continue
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(name, *, band, trim, vctrl, stop, ref_edges, release=None, tap=None, step=LOOP_STEP, vzero=None):
    vdd = sim.corner()["vdd"]
    levels = {
        "en": 1, "pre_lo": tap == "lo", "pre_ml": tap == "ml", "pre_mid": tap == "mid", "pre_mh": tap == "mh",
        "pre_hi": tap == "hi",
        **{f"band{k}": (band >> k) & 1 for k in range(4)},
        **{f"trim{k}": (trim >> k) & 1 for k in range(4)},
        "n_sel0": (MODULUS - 5) & 1, "n_sel1": (MODULUS - 5) >> 1 & 1,
    }
    controls = "\n".join(f"v{net} {net}_drv 0 {vdd * bool(level):g}\nr{net} {net}_drv {net} 1k" for net, level in levels.items())
    if release is None:
        hold_source = f"vhold hold_drv 0 {vdd:g}"
    else:
        hold_source = f"vhold hold_drv 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 100e-12:.4e} 0)"
    loads = "\n".join(f"xload{k} ph{k} vload 0 mux_inputs" for k in range(8))
    loads += "\nxlow vmon_low vdda 0 logic_input\nxhigh vmon_high vdda 0 logic_input"
    phases = " ".join(f"ph{k}" for k in range(8))
    if PACKAGE:
        supply = f"vdda vdd_pin 0 {vdd:g}\nrpackage vdd_pin vdd_bond {PACKAGE_R:g}\nlpackage vdd_bond vdda {PACKAGE_L:g}\n"
        supply += "\n".join(f"xdecap{k} vdda 0 sky130_fd_pr__cap_mim_m3_1 w={DECAP_SIDE} l={DECAP_SIDE}"
                             for k in range(DECAP_PLATES))
    else:
        supply = f"vdda vdda 0 {vdd:g}"
    return f"""* {name}
{sim.includes("ip/pll_core.spice", "bench/loads.spice")}
.options klu
{supply}
vload vload 0 {vdd:g}

* reference through 50 ohm into the pin
vref ref_drv 0 pwl({reference_source(ref_edges, vdd, stop)})
rref ref_drv ref_in 50
cpin ref_in 0 0.5p

{controls}
{hold_source}
rhold hold_drv hold 1k

x1 ref_in en hold pre_lo pre_ml pre_mid pre_mh pre_hi band0 band1 band2 band3 trim0 trim1 trim2 trim3 n_sel0 n_sel1
+ {phases} vmon_low vmon_high vdda 0 pll_core
{loads}

.ic v(x1.vctrl)={vctrl:.4f} v(x1.xlf.nz)={vctrl if vzero is None else vzero:.5f} v(x1.n0)={vdd:g} v(x1.n4)=0
.save v(ph0) v(x1.fref) v(x1.fdiv) v(x1.vctrl) v(x1.up) v(x1.dn) i(vdda) v(x1.vc_lo) v(x1.vc_ml) v(x1.vc_mid) v(x1.vc_mh) v(x1.vc_hi) v(ref_in)
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.end
"""


def reset_overlap(time, up, dn, start, stop):
    """Mean width of the shorter detector pulse each cycle, which is the reset overlap."""
    vdd = sim.corner()["vdd"]
    widths = []
    for wave in (up, dn):
        found = measure.pulses(time, wave, vdd / 2, start, stop)
        if not found:
            raise measure.MeasurementError("no detector pulse in the settled window")
        widths.append(np.mean([fall - rise for rise, fall in found]))
    return float(min(widths))


def model_params(curve, taps, pump, fitted, reset, zero_offset, band, pulse_gain, pump_delay):
    """Loop model parameters from this run's own measurements. Only the band in use is measured here."""
    vdd = sim.corner()["vdd"]
    volts, hertz = zip(*curve)
    tuning = Tuning(volts, hertz, f"band{band}")
    return Params(vdda=vdd, ref_frequency=1 / REF_PERIOD, unit_up=pump["unit_up"], unit_dn=pump["unit_dn"],
                  idle=0.0, zero_offset=zero_offset, pulse_gain=pulse_gain, reset=reset, detector_offset=0.0,
                  r1=fitted["r1_ohm"], c1=fitted["c1_f"], c2=fitted["c2_f"], preset_tau=60e-9,
                  ladder=dict(taps), bands=tuple(tuning if index == band else None for index in range(16)),
                  divider_delay=0.0, sampling_delay=0.0, tables={}, pump_delay=pump_delay)


class Oscillator:
    """Open-loop runs of the core with the detector held and vctrl preset to a ladder tap."""

    def __init__(self):
        self.frequency, self.taps, self.controls = {}, {}, {}

    def _open_loop(self, name, band, vctrl, tap=None):
        _, wave = sim.run(deck(name, band=band, trim=0, vctrl=vctrl, stop=35e-9, ref_edges=[], tap=tap), name)
        return measure.frequency(wave["time"], wave["v(ph0)"], sim.corner()["vdd"] / 2, 10e-9), wave

    def at(self, band, tap):
        if (band, tap) not in self.frequency:
            self.prefetch([(band, tap)])
        return self.frequency[band, tap]

    def prefetch(self, points, workers=1):
        """Open-loop runs at (band, tap) points, recorded in the order given whatever order they end in."""
        points = [point for point in dict.fromkeys(points) if point not in self.frequency]
        starts = {tap: self.taps.get(tap, RATIOS[tap] * sim.corner()["vdd"]) for _, tap in points}

        def run(point):
            band, tap = point
            return self._open_loop(f"open_b{band}_{tap}", band, starts[tap], tap)

        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(run, points))
        for point, (frequency, wave) in zip(points, results):
            self.frequency[point] = frequency
            for name in RATIOS:
                self.taps[name] = float(wave[f"v(x1.vc_{name})"][-1])

    def at_control(self, band, volts):
        """Frequency with vctrl left on the filter at volts, no preset gate on."""
        frequency = self._open_loop(f"open_b{band}_{1000 * volts:.0f}mv", band, volts)[0]
        self.controls.setdefault(band, []).append((volts, frequency))
        return frequency

    def count(self, band, tap, cycles):
        """fdiv edges that the logic counts in a window of reference cycles with vctrl on a tap."""
        return calibration.window_count(self.at(band, tap), cycles, MODULUS, 1 / REF_PERIOD)

    def exact(self, band, tap, cycles):
        return self.at(band, tap) * cycles * REF_PERIOD / MODULUS


def stored_codes(oscillator):
    """The nominal calibration, every code the logic can store from these counts, and the one the loop runs.

    The loop runs the stored code with the least pump current, which gives the lowest bandwidth and the
    largest static phase error.
    """
    # The search runs first. Every tap of the band it keeps is needed for the bracket, the gain and
    # the model's curve, so those runs go together.
    kept, _ = calibration.search_counts(oscillator.count)
    oscillator.prefetch([(kept, tap) for tap in RATIOS], workers=4)

    nominal = calibration.calibrate_counts(oscillator.count, MODULUS)
    found = calibration.outcomes_counts(oscillator.exact, MODULUS)
    passing = [result for result in found if not result.failed]
    if nominal.failed or not passing:
        raise SystemExit(f"calibration fails: no band brackets {TARGET / 1e6:g} MHz")
    return nominal, found, min(passing, key=lambda result: (result.trim, result.band))


def main():
    started = time.monotonic()
    vdd = sim.corner()["vdd"]
    oscillator = Oscillator()
    # band and trim as the logic stores them, from open-loop counts
    nominal, found, calibrated = stored_codes(oscillator)
    band, trim, dcount = calibrated.band, calibrated.trim, calibrated.dcount
    print(f"band_code_nominal = {nominal.band}")
    print(f"trim_code_nominal = {nominal.trim}")
    print(f"calibration_outcomes = {len(found)}")
    print(f"failed_outcomes = {sum(result.failed for result in found)}")

    # the pump's pulse transfer at this trim runs beside the secant runs; the model's start needs it
    pulses = ThreadPoolExecutor(1).submit(pump_bench.pulse_sweep, vdd, sim.corner()["temp"], trim)
    points = [(oscillator.taps[tap], oscillator.at(band, tap)) for tap in ("lo", "mid", "hi")]
    volts, freqs = zip(*points)

    # two secant steps from the taps, since the tuning curve bends between them
    guess = float(np.interp(TARGET, freqs, volts))
    segment = 0 if guess < volts[1] else 1
    last = (volts[segment], freqs[segment])
    for _ in range(SECANT_STEPS):
        frequency = oscillator.at_control(band, guess)
        local = (frequency - last[1]) / (guess - last[0])
        last, guess = (guess, frequency), guess + (TARGET - frequency) / local
    curve = [(oscillator.taps[tap], oscillator.at(band, tap)) for tap in RATIOS]
    curve = sorted(curve + [point for point in oscillator.controls[band]
                            if min(abs(point[0] - volts) for volts, _ in curve) > 5e-3])

    # the model's start: the zero node that leaves no slow tail after the phase error
    fitted = filter_fit.values()
    transfer = pulses.result()
    pump_delay = sweep_charge_delay(sim.read_raw(sim.workdir() / "pulse_sweep.raw"), vdd)
    pump = pump_bench.unit_currents(trim, guess, vdd)
    icp = (pump["unit_up"] + pump["unit_dn"]) / 2 * (trim + 1)
    start_params = model_params(curve, oscillator.taps, pump, fitted, START_RESET, transfer["zero"], band,
                                transfer["slope"] / icp, pump_delay)
    try:
        vzero, settled_model = compare.quiet_start(start_params, band, trim, MODULUS, guess, -PHASE_ERROR)
    except ModelError as failure:
        # the loop still runs, from both filter nodes at the lock point, and settles more slowly
        print(f"model start not found: {failure}", file=sys.stderr)
        vzero, settled_model = guess, transfer["zero"]
    print(f"start_vctrl_v = {guess:.4f}")
    print(f"start_zero_node_mv = {1000 * (vzero - guess):.2f}")
    print(f"start_offset_ps = {(settled_model - PHASE_ERROR) * 1e12:.1f}")

    # divider phase with the detector held, to place the first reference edge
    _, wave = sim.run(deck("phase", band=band, trim=trim, vctrl=guess, vzero=vzero, stop=HOLD_RELEASE + 30e-9,
                           ref_edges=[HOLD_RELEASE + 12e-9]), "phase")
    t = wave["time"]
    divider = measure.crossings(t, wave["v(x1.fdiv)"], vdd / 2)
    receiver = measure.crossings(t, wave["v(x1.fref)"], vdd / 2) - measure.crossings(t, wave["v(ref_in)"], vdd / 2)
    first = divider[divider > HOLD_RELEASE + 2e-9][0] - (settled_model - PHASE_ERROR) - receiver[0]
    stop = STEP_AT + AFTER_STEP
    edges = first + REF_PERIOD * np.arange(-int(first // REF_PERIOD), int((stop - first) // REF_PERIOD) + 1)
    edges = np.where(edges > STEP_AT, edges + STEP, edges)

    _, wave = sim.run(deck("loop", band=band, trim=trim, vctrl=guess, vzero=vzero, stop=stop, ref_edges=edges,
                           release=HOLD_RELEASE), "loop")
    t = wave["time"]
    ref = measure.crossings(t, wave["v(x1.fref)"], vdd / 2)
    div = measure.crossings(t, wave["v(x1.fdiv)"], vdd / 2)
    osc = measure.crossings(t, wave["v(ph0)"], vdd / 2)
    before = ref[ref < STEP_AT]
    locked_before, offset_before = measure.lock_state(before, div, osc, MODULUS, LOCK_CYCLES)
    drift_before = measure.offset_drift(before, div, LOCK_CYCLES)
    settled_before = locked_before and abs(drift_before) < SETTLED_DRIFT
    locked, offset = measure.lock_state(ref, div, osc, MODULUS, LOCK_CYCLES)
    drift = measure.offset_drift(ref, div, LOCK_CYCLES)

    # settled figures from the cycles before the step
    error = measure.static_phase_error(before, div, LOCK_CYCLES)
    spur_from = before[-(SPUR_CYCLES + 1)]
    spur = measure.reference_spur_dbc(osc[osc >= spur_from][:SPUR_CYCLES * MODULUS], REF_PERIOD, MODULUS)
    power = measure.mean_power(t, -wave["i(vdda)"], vdd, before[-(LOCK_CYCLES + 1)], before[-1])
    periods = np.diff(osc[(osc >= spur_from) & (osc <= before[-1])])

    times, offsets = measure.detector_offsets(ref[ref > HOLD_RELEASE], div)
    control = np.interp(times, t, wave["v(x1.vctrl)"])
    np.savetxt(sim.workdir() / "offsets.csv", np.column_stack([times, offsets, control]), delimiter=",",
               header="fref_edge_s,fdiv_minus_fref_s,vctrl_v")
    cells = Path(sim.environment("SIGNOFF_NETLIST")).read_text() + Path("ip/pll_core.spice").read_text()
    loads = Path("bench/loads.spice").read_text()
    devices = (device_count(cells, "pll_core") + 8 * device_count(loads, "mux_inputs")
               + 2 * device_count(loads, "logic_input"))

    # transistor figures
    print(f"locked = {int(locked)}")
    print(f"locked_before_step = {int(locked_before)}")
    print(f"settled_before_step = {int(settled_before)}")
    print(f"static_phase_error_ps = {error * 1e12:.3f}")
    print(f"phase_offset_ps = {offset_before * 1e12:.3f}")
    print(f"phase_offset_end_ps = {offset * 1e12:.3f}")
    print(f"offset_drift_ps = {drift * 1e12:.3f}")
    print(f"offset_drift_before_step_ps = {drift_before * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    # deterministic in a noiseless run: the pump's and the supply's pattern, not random jitter
    print(f"period_spread_rms_ps = {np.std(periods) * 1e12:.3f}")
    print(f"band_code = {band}")
    print(f"trim_code = {trim}")
    print(f"gain_dcount = {dcount}")
    settled_from = before[-(LOCK_CYCLES + 1)]
    control_before = float(np.mean(wave["v(x1.vctrl)"][(t > settled_from) & (t < STEP_AT)]))
    print(f"vctrl_locked_v = {control_before:.4f}")
    print(f"preset_offset_mv = {1000 * (guess - control_before):.1f}")
    print(f"loop_devices = {devices}")

    # pump, detector and filter as the model takes them
    reset = reset_overlap(t, wave["v(x1.up)"], wave["v(x1.dn)"], settled_from, before[-1])
    pump = pump_bench.unit_currents(trim, control_before, vdd)
    icp = (pump["unit_up"] + pump["unit_dn"]) / 2 * (trim + 1)
    pulse_gain = transfer["slope"] / icp
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"pulse_gain = {pulse_gain:.4f}")
    print(f"reset_overlap_ps = {reset * 1e12:.1f}")
    print(f"filter_r1_kohm = {fitted['r1_ohm'] / 1e3:.3f}")
    sys.stdout.flush()

    # model against transistors on the reference step, each from its own settled offset
    # A comparison that cannot run leaves model_error_pct out, so only its own row fails and
    # the figures above still reach their rows.
    try:
        if not settled_before:
            raise measure.MeasurementError("the loop has not settled before the reference step")
        after = measure.delayed_crossings(ref, edges, STEP_AT)
        after = after[after < t[-1] - REF_PERIOD / 2]
        _, transistor = measure.detector_offsets(after, div)
        if transistor.size != after.size:
            raise measure.MeasurementError("an fdiv edge is missing after the reference step")
        transistor = transistor - offset_before
        params = model_params(curve, oscillator.taps, pump, fitted, reset, offset_before, band, pulse_gain,
                              pump_delay)
        predicted = compare.step_response(params, band, trim, MODULUS, STEP, cycles=transistor.size,
                                          vctrl=control_before)
        model_error = compare.error_pct(transistor, predicted, STEP)
        np.savetxt(sim.workdir() / "step.csv", np.column_stack([after - after[0], transistor, predicted]),
                   delimiter=",", header="time_after_step_s,transistor_offset_s,model_offset_s")
    except (ModelError, measure.MeasurementError) as failure:
        print(f"model comparison not run: {failure}", file=sys.stderr)
    else:
        print(f"model_error_pct = {model_error:.2f}")
    print(f"loop_run_minutes = {(time.monotonic() - started) / 60:.2f}")

if __name__ == "__main__":
    main()
