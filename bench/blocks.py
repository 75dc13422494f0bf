import itertools
import queue
import sys
import threading
from concurrent.futures import Future
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bands  # noqa: E402
import detector  # noqa: E402
import filter as loop_filter  # noqa: E402
import noise as edges  # noqa: E402
import pump  # noqa: E402
import pumpnoise  # noqa: E402
from hebe import measure, sim, tuning  # noqa: E402
from hebe.pump import sweep_charge_delay  # noqa: E402
from model import analysis, calibration, load_params  # noqa: E402
from model import noise as loop_noise  # noqa: E402
from model.params import BANDS, NOISE, TAPS, WINDOW_MARGIN, format_params, parse_noise  # noqa: E402

RATIOS = {"lo": 0.30, "ml": 0.42, "mid": 0.47, "mh": 0.52, "hi": 0.64}
OPPOSITE = {"lo": "hi", "ml": "mh", "mid": "lo", "mh": "ml", "hi": "lo"}
PRESET_RUN = 400e-9
REFERENCE_HZ = 100e6
SAMPLING_DELAY = 5e-9
WORKERS = 3
NOISE_MODULUS = 8
TABLE_LOW, TABLE_HIGH, TABLE_POINTS = 10e3, 100e6, 81
SOURCE_NETLISTS = "schematic netlists with the detector, pump, ring and phase buffers extracted from layout"

SETTLE = 3e-9
RAMP = 0.2e-9
PLATEAU_CYCLES = 14
STEPS_PER_CYCLE = 60
TOP_RATIO = 1.3
LOW_RATIO = 0.7


class Runs:
    """At most a fixed number of simulations at once, the lowest rank first, then in order of submission.

    A job given to submit runs whole on one worker and never waits on another job. Work that waits
    goes to task, in a thread of its own, and every run it submits takes the task's rank.
    """

    def __init__(self, workers):
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.local = threading.local()
        self.closed = False
        self.workers = [threading.Thread(target=self.work) for _ in range(workers)]
        for worker in self.workers:
            worker.start()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.closed = True
        # on a failure, drop the runs not started, so that none outlives the bench
        if kind is not None:
            while True:
                try:
                    self.queue.get_nowait()[2].cancel()
                except queue.Empty:
                    break
        last = float("inf") if kind is None else float("-inf")
        for _ in self.workers:
            self.queue.put((last, next(self.order), None, None, None))
        for worker in self.workers:
            worker.join()

    def rank(self, value):
        self.local.rank = value

    def submit(self, function, *args):
        if self.closed:
            raise RuntimeError("the run pool is closed")
        future = Future()
        self.queue.put((getattr(self.local, "rank", 1), next(self.order), future, function, args))
        return future

    def map(self, function, *iterables):
        futures = [self.submit(function, *args) for args in zip(*iterables)]
        return (future.result() for future in futures)

    def task(self, rank, function, *args):
        future = Future()

        def body():
            self.local.rank = rank
            try:
                future.set_result(function(*args))
            except BaseException as error:
                future.set_exception(error)

        threading.Thread(target=body, daemon=True).start()
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.queue.get()
            if future is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args))
            except BaseException as error:
                future.set_exception(error)


def preset_deck(vdd, temp, tap):
    """Bias ladder and filter, vctrl and the zero node started on the opposite tap, one gate on."""
    start = RATIOS[OPPOSITE[tap]] * vdd
    gates = "\n".join(f"vpre_{name} pre_{name}_drv 0 {vdd if name == tap else 0.0:g}\n"
                      f"rpre_{name} pre_{name}_drv pre_{name} 1k" for name in TAPS)
    return f"""* preset to {tap}
{sim.includes()}
.options temp={temp} method=trap
vdda vdda 0 {vdd:g}
ven en 0 {vdd:g}
xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias
xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf
{gates}

* estimated loads on vctrl: ring starving gate and pump output drains
cring vctrl 0 60f
cpump vctrl 0 50f

.ic v(vctrl)={start:.4f} v(xlf.nz)={start:.4f}
.tran 0.2n {PRESET_RUN:.4e} 0 0.5n
.save v(vctrl) v(xlf.nz) {" ".join(f"v(vc_{name})" for name in TAPS)}
.end
"""


def preset_fit(vectors, tap, values):
    """The model's preset gate and single time constant fitted to this run, and the ladder taps at its end."""
    time, vctrl, vzero = vectors["time"], vectors["v(vctrl)"], vectors["v(xlf.nz)"]
    target = float(vectors[f"v(vc_{tap})"][-1])
    if abs(vctrl[-1] - target) > 2e-3:
        raise sim.SimulationError(f"preset to {tap} ends {1e3 * (vctrl[-1] - target):.1f} mV from its tap")
    r1, c1, c2 = values["r1_ohm"], values["c1_f"], values["c2_f"]
    across, conductance, error = tuning.preset_gate(time, vctrl, vzero, target, r1, c1, c2)
    # the single time constant stays in the file for readers without the gate tables, and is not checked
    tau = tuning.preset_tau(time, vctrl, target, r1, c1, c2, limit=None)
    gate = {"across_v": across, "conductance_s": conductance}
    return tau, gate, error, {name: float(vectors[f"v(vc_{name})"][-1]) for name in TAPS}


def filter_tables(corner, pool):
    runs = {tap: pool.submit(sim.run, preset_deck(corner["vdd"], corner["temp"], tap), f"preset_{tap}")
            for tap in TAPS}
    values = pool.submit(loop_filter.values).result()
    fits = {tap: preset_fit(runs[tap].result()[1], tap, values) for tap in TAPS}
    taus = {tap: fit[0] for tap, fit in fits.items()}
    errors = {tap: fit[2] for tap, fit in fits.items()}
    ladder = fits["mid"][3]
    return ({"r1_ohm": values["r1_ohm"], "c1_f": values["c1_f"], "c2_f": values["c2_f"],
             "preset_tau_s": max(taus.values()), "preset_gate": {tap: fits[tap][1] for tap in TAPS}},
            {f"vc_{tap}": ladder[tap] for tap in TAPS}, taus, errors)


def divider_delay(corner):
    """Divider clock rising edge to fdiv rising edge, N = 8 at 800 MHz."""
    period = 1.25e-9
    deck = detector.divider_deck(corner, period, [(0.0, 3)], 40 * period)
    _, wave = sim.run(deck, "divider_delay")
    half = corner["vdd"] / 2
    clock = measure.crossings(wave["time"], wave["v(clk)"], half, "rise")
    output = measure.crossings(wave["time"], wave["v(fdiv)"], half, "rise")
    return tuning.edge_delay(clock, output[output > 10 * period])


def tuning_deck(band, volts, hertz, corner, name):
    """Ring, buffers and mux-input loads with vctrl stepped through volts, one plateau each.

    hertz is the expected frequency at the middle plateau. It sets the time step for the top
    plateau and, scaled down for the lower ones, the length of each plateau.
    """
    vdd, temp = corner["vdd"], corner["temp"]
    step = 1.0 / (STEPS_PER_CYCLE * TOP_RATIO * hertz)
    lengths = [SETTLE + PLATEAU_CYCLES / (hertz * (LOW_RATIO if k < len(volts) // 2 else 1.0))
               for k in range(len(volts))]
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    points = [(0.0, volts[0])]
    for start, volt in zip(starts[1:-1], volts[1:]):
        points += [(start, points[-1][1]), (start + RAMP, volt)]
    pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    bits = [vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]
    lines = [f"* tuning of band {band}", sim.includes("bench/loads.spice"),
             f".options temp={temp} method=trap klu", "",
             f"vvco vdd_vco 0 {vdd}", f"vbuf vdd_buf 0 {vdd}", f"vmux vdd_mux 0 {vdd}", "",
             "* vctrl held by the bench through its source resistance",
             f"vset vset 0 pwl({pwl})", "rset vset vctrl 100", "cset vctrl 0 2p", "",
             "* band code through the register's output resistance"]
    lines += [f"vband{bit} bandsrc{bit} 0 {level}\nrband{bit} bandsrc{bit} band{bit} 1k" for bit, level in enumerate(bits)]
    lines += ["", "* oscillator, buffers, loads",
              f"xvco vctrl band0 band1 band2 band3 " + " ".join(f"r{k}" for k in range(8)) + " vdd_vco 0 pll_vco"]
    lines += [f"xbuf{k} r{k} ph{k} tap{k} vdd_buf 0 pll_buf\nxmux{k} ph{k} vdd_mux 0 mux_inputs" for k in range(8)]
    lines += [f"ctap{k} tap{k} 0 3f" for k in range(8)]
    lines += ["", "* start from one differential wavefront, since the mid-rail balance point is metastable",
              ".ic " + " ".join(f"v(r{k})={vdd if k < 4 else 0.0}" for k in range(8)),
              f".tran {step:.4g} {starts[-1]:.5e} 0 {step:.4g}",
              ".save v(r0) v(r4) v(vctrl)", ".end", ""]
    return "\n".join(lines), starts


def plateaus(vectors, starts):
    return tuning.plateaus(vectors["time"], vectors["v(r0)"] - vectors["v(r4)"], vectors["v(vctrl)"], starts,
                           SETTLE, PLATEAU_CYCLES // 2 + 1)


def tuning_band(band, volts, corner):
    """One band: a short run at vc_mid for its frequency, then every plateau in one run."""
    guess = bands.guess_mhz(band) * 1e6
    mid = volts[len(volts) // 2]
    deck, starts = tuning_deck(band, [mid], 0.5 * guess, corner, f"tune{band}_guess")
    _, vectors = sim.run(deck, f"tune{band}_guess")
    hertz = plateaus(vectors, starts)[0][1]
    deck, starts = tuning_deck(band, volts, hertz, corner, f"tune{band}")
    _, vectors = sim.run(deck, f"tune{band}")
    return plateaus(vectors, starts)


def tuning_tables(corner, ladder, pool):
    """Every band at the five taps and 50 mV outside the window."""
    volts = [ladder["vc_lo"] - WINDOW_MARGIN] + [ladder[f"vc_{tap}"] for tap in TAPS] + \
        [ladder["vc_hi"] + WINDOW_MARGIN]
    curves = pool.map(lambda band: tuning_band(band, volts, corner), range(BANDS))
    return {f"band{band}": {"vctrl_v": [round(v, 5) for v, _ in points],
                            "frequency_hz": [round(f, 0) for _, f in points]}
            for band, points in enumerate(curves)}


def block_tables(corner, runs):
    """The model's tables from every block, the preset figures, and the edge noise run beside them."""
    # the pump and detector chains first, then the bands and divider searches fill the workers
    pump_job = runs.task(0, pump.main, runs)
    detector_job = runs.task(0, detector.detector_figures, corner, runs)
    filter_job = runs.task(0, filter_tables, corner, runs)
    modes_job = runs.task(1, detector.divides, corner, runs)
    fmax_job = runs.task(1, detector.fmax, corner, runs)
    delay = runs.submit(divider_delay, corner)
    oscillator = runs.task(1, lambda: tuning_tables(corner, filter_job.result()[1], runs))
    feedback = runs.task(2, edges.feedback_noise, corner, runs)

    pump_figures = pump_job.result()
    detector_figures = detector.report({**detector_job.result(), "div_ok": modes_job.result(),
                                        "div_fmax_mhz": fmax_job.result()})
    for name, figures in (("pump", pump_figures), ("detector", detector_figures)):
        if not isinstance(figures, dict):
            raise sim.SimulationError(f"the {name} bench returned no figures for the model")
    # the pump bench leaves its pulse sweep in the run folder
    pump_delay = sweep_charge_delay(sim.read_raw(sim.workdir() / "pulse_sweep.raw"), corner["vdd"])
    filter_values, ladder, taus, errors = filter_job.result()

    tables = {
        "supply": {"vdda_v": corner["vdd"]},
        "reference": {"frequency_hz": REFERENCE_HZ},
        "pump": {**{key: float(pump_figures[key]) for key in
                    ("unit_up_a", "unit_dn_a", "idle_a", "zero_offset_s", "pulse_gain")}, "delay_s": pump_delay},
        "detector": {key: float(detector_figures[key]) for key in ("reset_s", "offset_s")},
        "filter": filter_values,
        "ladder": ladder,
        "divider": {"delay_s": delay.result()},
        "loop": {"sampling_delay_s": SAMPLING_DELAY},
        "oscillator": oscillator.result(),
    }
    return tables, taus, errors, feedback


def main():
    corner = sim.corner()
    with Runs(WORKERS) as runs:
        tables, taus, errors, feedback = block_tables(corner, runs)
        model_figures(corner, runs, tables, taus, errors, feedback)


def model_figures(corner, runs, tables, taus, errors, feedback):
    """The parameter file, and the figures of the model from it, with the noise at the 800 MHz lock point."""
    path = sim.workdir() / "params.toml"
    comment = f"generated by bench/blocks.py at {corner['name']} from {SOURCE_NETLISTS}"
    path.write_text(format_params(tables, comment))
    params = load_params(path)

    for tap in TAPS:
        print(f"preset_tau_ns_{tap} = {taus[tap] * 1e9:.2f}")
        print(f"preset_gate_error_mv_{tap} = {errors[tap] * 1e3:.2f}")
    print(f"divider_delay_ps = {params.divider_delay * 1e12:.1f}")
    print(f"pump_delay_ns = {params.pump_delay * 1e9:.2f}")
    print(f"filter_r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"filter_c1_pf = {params.c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {params.c2 * 1e12:.3f}")

    results = calibration.calibrate_all(params)
    failed = [modulus for modulus, result in results.items() if result.failed]
    for modulus, result in results.items():
        print(f"cal_fail_{modulus} = {int(result.failed)}")
        if result.failed:
            continue
        figures = analysis.loop_figures(params, result.band, result.trim, modulus)
        print(f"band_code_{modulus} = {result.band}")
        print(f"trim_code_{modulus} = {result.trim}")
        print(f"dcount_{modulus} = {result.dcount}")
        print(f"kvco_lock_mhz_per_v_{modulus} = {figures['kvco_hz_per_v'] / 1e6:.1f}")
        print(f"crossover_mhz_{modulus} = {figures['crossover_hz'] / 1e6:.3f}")
    if failed:
        raise SystemExit(f"calibration fails for N = {', '.join(map(str, failed))}, so those rates have no loop figures")

    loop_rows(params, results)

    runs.rank(0)
    tables["noise"] = noise_table(corner, params, results[NOISE_MODULUS], runs, feedback)
    path.write_text(format_params(tables, comment))
    jitter(corner, load_params(path), results[NOISE_MODULUS])


def loop_rows(params, results):
    """Bandwidth, margin and relock on every code the logic can store, each printed under the row's name too."""
    stored = {modulus: calibration.outcomes(params, modulus) for modulus in calibration.MODULI}
    failed_outcomes = 0
    for modulus, found in stored.items():
        print(f"outcomes_{modulus} = {len(found)}")
        for outcome in found:
            label = outcome_label(modulus, outcome)
            print(f"cal_fail_{label} = {int(outcome.failed)}")
            if outcome.failed:
                failed_outcomes += 1
                continue
            figures = analysis.loop_figures(params, outcome.band, outcome.trim, modulus)
            print(f"bandwidth_mhz_{label} = {figures['bandwidth_hz'] / 1e6:.3f}")
            print(f"phase_margin_deg_{label} = {figures['phase_margin_deg']:.2f}")
            print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.3f}")
            print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"failed_outcomes = {failed_outcomes}")

    for first in (found for found in stored[5] if not found.failed):
        for second in (found for found in stored[8] if not found.failed):
            relock, _ = analysis.relock(params, {**results, 5: first, 8: second})
            print(f"relock_us_{outcome_label(5, first)}_{outcome_label(8, second)} = {relock * 1e6:.3f}")
            print(f"relock_us = {relock * 1e6:.3f}")


def outcome_label(modulus, outcome):
    return f"n{modulus}_b{outcome.band}_t{outcome.trim}" + ("_failed" if outcome.failed else "")


def noise_table(corner, params, result, runs=None, feedback=None):
    """Every source's white part and flicker coefficient at the rate's lock point."""
    lock = analysis.lock_control(params, result.band, NOISE_MODULUS)
    share = params.reset / params.ref_period
    if runs is None:
        with Runs(WORKERS) as own:
            return noise_table(corner, params, result, own, feedback)
    loop_job = runs.task(0, pumpnoise.pump_noise, corner, result.trim, lock, share, params.r1, params.c1, runs)
    edge_part = edges.edge_noise(corner, result.band, lock, runs, feedback)
    loop_part, figures = loop_job.result()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    table = {**{key: edge_part[key] for key in NOISE if key in edge_part}, **loop_part}
    missing = [key for key in NOISE if key not in table]
    if missing:
        raise sim.SimulationError(f"the noise benches gave no {', '.join(missing)}")
    return parse_noise(table)


def jitter(corner, params, result):
    """Random jitter at 800 MHz by source and in total, and the phase-noise table for the plot."""
    carrier = NOISE_MODULUS * params.ref_frequency
    grid = loop_noise.integration_grid()
    spectra = loop_noise.phase_spectra(params, result.band, result.trim, NOISE_MODULUS, params.noise, grid)
    figures = loop_noise.jitter_by_source(spectra, grid, carrier)

    # an estimate from simulated sensitivities and device noise, never a noise transient
    print(f"rj_rms_ps = {figures['total'] * 1e12:.3f}")
    for name in loop_noise.SOURCES:
        print(f"rj_{name}_ps = {figures[name] * 1e12:.3f}")

    hertz = np.geomspace(TABLE_LOW, TABLE_HIGH, TABLE_POINTS)
    table = loop_noise.phase_spectra(params, result.band, result.trim, NOISE_MODULUS, params.noise, hertz)
    note = (f"generated by bench/blocks.py at {corner['name']} from {SOURCE_NETLISTS}: estimated phase noise "
            f"Sphi by source (rad^2/Hz) at {carrier / 1e6:.0f} MHz, band {result.band}, trim {result.trim}, "
            f"rj_rms_ps = {figures['total'] * 1e12:.3f}")
    loop_noise.write_table(sim.workdir() / "phase_noise.csv", hertz, table, note)


if __name__ == "__main__":
    main()
