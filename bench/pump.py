#!/usr/bin/env python3
"""Pump currents from pll_bias and pll_cp, and the charge that pll_pfd and pll_cp deliver per reference cycle."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import measure, sim  # noqa: E402
from hebe.pump import cycle_charges, settle_cycles, zero_and_gain  # noqa: E402
from model import calibration  # noqa: E402

TRIMS = (0, 7, 15)
TEMPS = {"cold": -40.0, "hot": 105.0}
STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0), "both": (1, 1)}
LADDER = {"lo": 0.30, "hi": 0.64}
MARGIN = 0.05
SWEEP_POINTS = 9

PERIOD = 10e-9
CLOCK_PERIOD = 1.25e-9
MODULUS = 8

# nominal 800 MHz trims at each corner on the drawn ring and two-stage buffers, K0 = 84, gain
# counted over 512 cycles on the side of vc_mid where the band locks
CALIBRATED_TRIM = {"tt": 5, "ss_hot": 4, "ff_cold": 3}

# detector-input offsets, fdiv minus fref
SWEEP_PS = (-150, -100, -50, -25, 0, 25, 50, 100, 150)
SWEEP_HOLD = 3
ZERO_SPAN_PS = 100
STEP_PS = 600
STEP_BEFORE = 6
STEP_AFTER = 12
WARM_CYCLES = 4
PROBE_CYCLES = 6
WINDOW_LEAD = 2e-9


def window(vdd):
    """vctrl from vc_lo - 50 mV to vc_hi + 50 mV at this supply."""
    return LADDER["lo"] * vdd - MARGIN, LADDER["hi"] * vdd + MARGIN


def deck(vdd, temp, trim, up, dn):
    low, high = window(vdd)
    step = (high - low) / (SWEEP_POINTS - 1)
    bits = [(trim >> bit) & 1 for bit in range(4)]
    level = lambda on: vdd if on else 0.0
    lines = [
        f"* pump {trim} {up}{dn}",
        sim.includes(),
        f".temp {temp:g}",
        "",
        "* supplies, bias and pump",
        f"vbias vdd_bias 0 {vdd:g}",
        f"vpump vdd_pump 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "xbias en iref lo ml mid mh hi vdd_bias 0 pll_bias",
        "xpump up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdd_pump 0 pll_cp",
        "",
        "* held detector and trim levels",
        f"vup up 0 {level(up):g}",
        f"vupb upb 0 {level(not up):g}",
        f"vdn dn 0 {level(dn):g}",
        f"vdnb dnb 0 {level(not dn):g}",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {level(value):g}" for bit, value in enumerate(bits)]
    lines += [
        "",
        "* vctrl held across the window",
        f"vctrl vctrl 0 {low:g}",
        f".dc vctrl {low:.6g} {high + step / 2:.6g} {step:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bits_of(trim):
    return [(trim >> bit) & 1 for bit in range(4)]


def reference_source(vdd, crossings):
    """PWL of a 50% duty reference with 250 ps edges, crossing mid-swing at the given times."""
    edge = 250e-12
    points = [(0.0, 0.0)]
    for crossing in crossings:
        rise = crossing - edge / 2
        points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)]
    return "vref ref_src 0 pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"


def pulse_deck(vdd, temp, trim, crossings, stop):
    """Receiver, detector, pump and filter wired as in pll_core, the divider on a clock source."""
    high = CLOCK_PERIOD / 2 - 80e-12
    select = MODULUS - 5
    lines = [
        f"* pump pulse transfer, trim {trim}",
        sim.includes("bench/loads.spice"),
        f".temp {temp:g}",
        ".options klu",
        "",
        "* supplies and bias",
        f"vdda vdda 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias",
        "",
        "* reference through 50 ohm into the pin",
        reference_source(vdd, crossings),
        "rref ref_src ref_in 50",
        "cpin ref_in 0 0.5p",
        "xrefrx ref_in fref vdda 0 pll_refrx",
        "",
        "* divider clocked from ring-node edges through a phase buffer's tap",
        f"vring ring 0 pulse(0 {vdd:g} 0 80p 80p {high:.6g} {CLOCK_PERIOD:.6g})",
        "xbuf ring ph0 tap0 vdda 0 pll_buf",
        "xload ph0 vdda 0 mux_inputs",
        f"vsel0 n_sel0 0 {vdd * (select & 1):g}",
        f"vsel1 n_sel1 0 {vdd * (select >> 1 & 1):g}",
        "xdiv tap0 n_sel0 n_sel1 fdiv vdda 0 pll_div",
        "",
        "* detector, pump and filter; vcharge carries the pump current into the filter",
        "vhold hold 0 0",
        "xpfd fref fdiv hold up upb dn dnb vdda 0 pll_pfd",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 iref cpout vdda 0 pll_cp",
        "vcharge cpout vctrl 0",
        "xlf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf",
    ]
    lines += [f"vpre_{tap} pre_{tap} 0 0" for tap in ("lo", "ml", "mid", "mh", "hi")]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if value else 0:g}" for bit, value in enumerate(bits_of(trim))]
    lines += [
        "",
        "* wire, as in pll_core",
        "cw_fref fref 0 15f",
        "cw_fdiv fdiv 0 15f",
        "cw_up up 0 8f",
        "cw_upb upb 0 8f",
        "cw_dn dn 0 8f",
        "cw_dnb dnb 0 8f",
        "cw_iref iref 0 20f",
        "cw_tap0 tap0 0 10f",
        "",
        f".ic v(vctrl)={0.47 * vdd:.4f} v(xlf.nz)={0.47 * vdd:.4f}",
        f".tran 5p {stop:.6g} 0 10p",
        ".save v(fref) v(fdiv) i(vcharge) v(vctrl)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_times(vectors, vdd):
    time = vectors["time"]
    return {name: measure.crossings(time, vectors[f"v({name})"], vdd / 2) for name in ("fref", "fdiv")}


def probe(vdd, temp, trim, name="pulse_probe"):
    """First settled fdiv edge, and the delay from the source's mid-swing crossing to fref."""
    crossings = [2e-9 + k * PERIOD for k in range(PROBE_CYCLES)]
    _, vectors = sim.run(pulse_deck(vdd, temp, trim, crossings, PROBE_CYCLES * PERIOD), name)
    edges = edge_times(vectors, vdd)
    late = edges["fdiv"][edges["fdiv"] > PROBE_CYCLES * PERIOD / 2]
    if late.size < 2 or measure.period_wander(late, PERIOD) > 20e-12:
        raise measure.MeasurementError("the divider does not settle to the reference period in the probe")
    delays = [fref - ref for ref in crossings for fref in edges["fref"] if 0 < fref - ref < 2e-9]
    if not delays:
        raise measure.MeasurementError("no receiver edge in the probe")
    return late[0], float(np.median(delays))


def pulse_run(vdd, temp, trim, anchor, receiver, offsets_ps, name):
    """Charge into the filter and the measured offset of every reference cycle, one offset a cycle."""
    first = anchor + 2 * PERIOD
    lead_in = [first - k * PERIOD - receiver for k in range(int((first - 2e-9) // PERIOD), 0, -1)]
    crossings = lead_in + [first + k * PERIOD - offset * 1e-12 - receiver for k, offset in enumerate(offsets_ps)]
    stop = first + len(offsets_ps) * PERIOD
    _, vectors = sim.run(pulse_deck(vdd, temp, trim, crossings, stop), name)
    edges = edge_times(vectors, vdd)
    fref = edges["fref"][edges["fref"] > first - PERIOD / 2]
    if fref.size != len(offsets_ps):
        raise measure.MeasurementError(f"{name}: {fref.size} reference edges, {len(offsets_ps)} expected")
    _, offsets = measure.detector_offsets(fref, edges["fdiv"])
    if offsets.size != fref.size:
        raise measure.MeasurementError(f"{name}: an fdiv edge is missing near a reference edge")
    charges = cycle_charges(vectors["time"], vectors["i(vcharge)"], fref, WINDOW_LEAD, PERIOD)
    return offsets, charges


SWEEP = [0] * WARM_CYCLES + [offset for offset in SWEEP_PS for _ in range(SWEEP_HOLD)]


def sweep_transfer(offsets, charges):
    """Zero offset and slope from the last cycle of each held offset of the sweep."""
    last = np.arange(WARM_CYCLES + SWEEP_HOLD - 1, len(SWEEP), SWEEP_HOLD)
    zero, slope = zero_and_gain(offsets[last], charges[last], ZERO_SPAN_PS * 1e-12)
    return {"zero": zero, "slope": slope, "offsets": offsets[last], "charges": charges[last]}


def pulse_sweep(vdd, temp, trim, tag=""):
    """Zero offset and slope of the charge per cycle against the detector-input offset."""
    anchor, receiver = probe(vdd, temp, trim, f"pulse_probe{tag}")
    return sweep_transfer(*pulse_run(vdd, temp, trim, anchor, receiver, SWEEP, f"pulse_sweep{tag}"))


def pulse_transfer(vdd, temp, trim, pool, probing=None):
    """Zero offset, slope and settling of the charge per cycle against the detector-input offset.

    probing is the probe's run where it was started already.
    """
    if probing is None:
        probing = pool.submit(probe, vdd, temp, trim)
    anchor, receiver = probing.result()
    steps = {sign: [0] * WARM_CYCLES + [sign * STEP_PS] * STEP_BEFORE + [0] * STEP_AFTER for sign in (-1, 1)}
    runs = {"sweep": pool.submit(pulse_run, vdd, temp, trim, anchor, receiver, SWEEP, "pulse_sweep")}
    for sign, offsets in steps.items():
        name = f"pulse_step_{'m' if sign < 0 else 'p'}{STEP_PS}"
        runs[sign] = pool.submit(pulse_run, vdd, temp, trim, anchor, receiver, offsets, name)

    transfer = sweep_transfer(*runs["sweep"].result())
    transfer["settle"] = {sign: settle_cycles(runs[sign].result()[1], WARM_CYCLES + STEP_BEFORE) for sign in steps}
    return transfer


def point(vdd, temp, trim, state):
    """Current into vctrl (A) over the sweep, and the supply currents (A)."""
    up, dn = STATES[state]
    name = f"pump_t{trim}_{state}_{temp:g}".replace("-", "m")
    _, vectors = sim.run(deck(vdd, temp, trim, up, dn), name)
    if vectors["v(vctrl)"].size != SWEEP_POINTS:
        raise sim.SimulationError(f"{name}: {vectors['v(vctrl)'].size} sweep points, {SWEEP_POINTS} expected")
    # a source's current is positive into its plus node, which the pump drives
    return {
        "vctrl": np.asarray(vectors["v(vctrl)"]),
        "out": np.asarray(vectors["i(vctrl)"]),
        "pump_supply": -np.asarray(vectors["i(vpump)"]),
        "bias_supply": -np.asarray(vectors["i(vbias)"]),
    }


def calibrated_trim(name):
    """The table's trim, or for a corner outside it the trim that its parameter pump_trim names."""
    if name in CALIBRATED_TRIM:
        return CALIBRATED_TRIM[name]
    given = os.environ.get("SIGNOFF_PUMP_TRIM")
    if not given:
        raise SystemExit(f"corner {name} has no calibrated trim; give it as the corner parameter pump_trim")
    return int(given)


def main(pool=None):
    """Every pump figure, printed, and those the model takes returned.

    Every simulation goes through pool, or two at a time without one. The probe of the pulse
    transfer goes ahead of the dc points, since the pulse runs wait on it.
    """
    if pool is None:
        with ThreadPoolExecutor(max_workers=2) as own:
            return main(own)
    corner = sim.corner()
    vdd = corner["vdd"]
    own = corner["temp"]
    trim_used = calibrated_trim(corner["name"])
    jobs = [(temp, trim, state) for temp in TEMPS.values() for trim in TRIMS for state in STATES]
    jobs += [(own, trim, state) for trim in sorted({0, trim_used}) for state in STATES]
    jobs = list(dict.fromkeys(jobs))
    probing = pool.submit(probe, vdd, own, trim_used)
    points = [pool.submit(point, vdd, *job) for job in jobs]
    transfer = pulse_transfer(vdd, own, trim_used, pool, probing)
    results = dict(zip(jobs, (run.result() for run in points)))

    idle_pct, mismatch, window_pct = [], [], []
    for label, temp in TEMPS.items():
        for trim in TRIMS:
            up = results[(temp, trim, "up")]["out"]
            dn = -results[(temp, trim, "dn")]["out"]
            idle = results[(temp, trim, "idle")]["out"]
            both = results[(temp, trim, "both")]["out"]
            if np.any(up <= 0) or np.any(dn <= 0):
                raise ValueError(f"pump current of the wrong sign at trim {trim}, {label}")
            icp = (up + dn) / 2
            for end, index in (("lo", 0), ("hi", -1)):
                tag = f"t{trim}_{end}_{label}"
                print(f"cp_up_ua_{tag} = {up[index] * 1e6:.4f}")
                print(f"cp_dn_ua_{tag} = {dn[index] * 1e6:.4f}")
                print(f"cp_idle_na_{tag} = {idle[index] * 1e9:.3f}")
                print(f"cp_both_na_{tag} = {both[index] * 1e9:.3f}")
            idle_pct.append(np.max(np.abs(idle) / icp) * 100)
            mismatch.append(measure.mismatch_pct(up, dn))
            window_pct += [measure.window_error_pct(up), measure.window_error_pct(dn)]

    middle = SWEEP_POINTS // 2
    up0 = results[(own, 0, "up")]["out"][middle]
    dn0 = -results[(own, 0, "dn")]["out"][middle]
    idle_own = results[(own, 0, "idle")]
    print(f"cp_idle_pct = {max(idle_pct):.4f}")
    print(f"cp_mismatch_pct = {max(mismatch):.3f}")
    print(f"cp_window_pct = {max(window_pct):.3f}")
    print(f"cp_iunit_ua = {(up0 + dn0) / 2 * 1e6:.4f}")
    print(f"cp_static_uw = {idle_own['pump_supply'][middle] * vdd * 1e6:.3f}")
    print(f"bias_static_uw = {idle_own['bias_supply'][middle] * vdd * 1e6:.3f}")

    # pulse transfer at the calibrated trim, against the dc current there
    up = results[(own, trim_used, "up")]["out"][middle]
    dn = -results[(own, trim_used, "dn")]["out"][middle]
    idle = results[(own, trim_used, "idle")]["out"][middle]
    gain = transfer["slope"] / ((up + dn) / 2)
    settle = max(transfer["settle"].values())
    print(f"cp_trim_used = {trim_used}")
    print(f"cp_unit_up_ua = {up / (trim_used + 1) * 1e6:.4f}")
    print(f"cp_unit_dn_ua = {dn / (trim_used + 1) * 1e6:.4f}")
    print(f"cp_idle_mid_na = {idle * 1e9:.3f}")
    for offset, charge in zip(SWEEP_PS, transfer["charges"]):
        print(f"cp_charge_fc_{'m' if offset < 0 else ''}{abs(offset)} = {charge * 1e15:.4f}")
    print(f"cp_zero_offset_ps = {transfer['zero'] * 1e12:.3f}")
    print(f"cp_pulse_gain = {gain:.4f}")
    for sign, count in transfer["settle"].items():
        print(f"cp_settle_cycles_{'m' if sign < 0 else 'p'}{STEP_PS} = {count}")
    print(f"cp_settle_cycles = {settle}")
    return {
        "unit_up_a": up / (trim_used + 1),
        "unit_dn_a": dn / (trim_used + 1),
        "idle_a": idle,
        "zero_offset_s": transfer["zero"],
        "pulse_gain": gain,
        "settle_cycles": settle,
        "trim": trim_used,
    }


def unit_currents(trim, vctrl, vdd, temp=None):
    """Pump output per unit of trim + 1 with the detector held up and down, and the idle current, at vctrl.

    temp sets the deck's own temperature; without it the corner's holds.
    """
    states = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0)}
    label = "" if temp is None else f"_{temp:g}"

    def drives(up, dn):
        return {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}

    # one deck holds the three states, since its set-up costs more than an operating point
    steps = []
    for index, (up, dn) in enumerate(states.values()):
        if index:
            steps += [f"alter v{net} dc={vdd * level:g}" for net, level in drives(up, dn).items()]
        steps.append("op")
    steps += [f"let current_{state} = op{index + 1}.i(vctrl)" for index, state in enumerate(states)]
    name = f"pump_t{trim}_{1000 * vctrl:.0f}mv{label}"
    steps.append(f"write {name}.raw " + " ".join(f"current_{state}" for state in states))

    levels = {**drives(*states["up"]), **{f"trim{k}": (trim >> k) & 1 for k in range(4)}}
    sources = "\n".join(f"v{net} {net} 0 {vdd * level:g}" for net, level in levels.items())
    steps = "\n".join(steps)
    text = f"""* pump up, down and idle at {vctrl:.4f} V
{sim.includes()}
{"" if temp is None else f".temp {temp:g}"}
vdda vdda 0 {vdd:g}
ven en 0 {vdd:g}
xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdda 0 pll_cp
{sources}
vctrl vctrl 0 {vctrl:.4f}
.control
set num_threads=1
{steps}
.endc
.end
"""
    # a source's current is positive into its plus node, which the pump drives
    _, wave = sim.run(text, name)
    current = {state: float(np.real(wave[f"i(current_{state})"][0])) for state in states}
    units = trim + 1
    return {"unit_up": (current["up"] - current["idle"]) / units, "unit_dn": (current["idle"] - current["dn"]) / units,
            "idle": current["idle"]}


def lowest_trim():
    """The lowest trim that the logic can store, from the trim law at the largest count."""
    return calibration.trim_code(2 ** 16 - 1)


def zero_offsets(trims):
    """Zero offset of the pulse transfer at each trim, at the corner's own temperature."""
    corner = sim.corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {trim: pool.submit(pulse_sweep, corner["vdd"], corner["temp"], trim, f"_t{trim}")
                for trim in trims}
        return {trim: run.result() for trim, run in runs.items()}


def low_trim_figures(transfers, low):
    """Printed figures: the zero offset and slope at each trim, and the magnitude at the lowest."""
    if low not in transfers:
        raise measure.MeasurementError(f"no pulse transfer at the lowest trim {low}")
    figures = {}
    for trim in sorted(transfers):
        figures[f"cp_zero_offset_ps_t{trim}"] = transfers[trim]["zero"] * 1e12
        figures[f"cp_slope_ua_t{trim}"] = transfers[trim]["slope"] * 1e6
    figures["cp_low_trim"] = low
    figures["cp_zero_offset_low_trim_ps"] = abs(transfers[low]["zero"]) * 1e12
    return figures


def low_trim_main(extra):
    low = lowest_trim()
    figures = low_trim_figures(zero_offsets(sorted({low, *extra})), low)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--low-trim", action="store_true", help="zero offset at the lowest storable trim only")
    parser.add_argument("--trims", default="", help="further trims to measure beside the lowest, comma separated")
    options = parser.parse_args()
    if options.low_trim:
        low_trim_main([int(trim) for trim in options.trims.split(",") if trim])
    else:
        main()
