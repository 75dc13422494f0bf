#!/usr/bin/env python3
"""Pump currents from pll_bias and pll_cp, and the charge that pll_pfd and pll_cp deliver per reference cycle."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import measure, sim  # noqa: E402

TRIMS = (0, 7, 15)
TEMPS = {"cold": -40.0, "hot": 105.0}
STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0), "both": (1, 1)}
LADDER = {"lo": 0.30, "hi": 0.64}
MARGIN = 0.05
SWEEP_POINTS = 9

OFFSETS_PS = (-300, -150, -50, 0, 50, 150, 300)
FIT_SPAN_PS = 150
LEVELS = {"lo": 0, "mid": SWEEP_POINTS // 2, "hi": SWEEP_POINTS - 1}
PERIOD = 10e-9
FIRST_EDGE = 2e-9
COUNT_CYCLES = 4
STEP = 100e-12

# The down mirror input has no standby current and takes about 200 ns to reach its
# periodic level after the operating point, so counting starts after 30 cycles.
SETTLE_CYCLES = 30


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


def level_volts(vdd, level):
    low, high = window(vdd)
    return low + (high - low) * LEVELS[level] / (SWEEP_POINTS - 1)


def pulse_deck(vdd, temp, trim, level, offset):
    """Detector and pump at one input offset, vctrl held by a source."""
    bits = [(trim >> bit) & 1 for bit in range(4)]
    stop = FIRST_EDGE + (SETTLE_CYCLES + COUNT_CYCLES + 0.5) * PERIOD
    high = PERIOD / 2 - 100e-12
    lines = [
        f"* pump pulse transfer {trim} {level} {offset:g}",
        sim.includes(),
        f".temp {temp:g}",
        "",
        "* supplies, bias, detector and pump",
        f"vbias vdd_bias 0 {vdd:g}",
        f"vpump vdd_pump 0 {vdd:g}",
        f"vpfd vdd_pfd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "vhold hold 0 0",
        "xbias en iref lo ml mid mh hi vdd_bias 0 pll_bias",
        "xpfd fref fdiv hold up upb dn dnb vdd_pfd 0 pll_pfd",
        "xpump up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdd_pump 0 pll_cp",
        "",
        "* reference and divider edges through 100 ohm",
        f"vref refsrc 0 pulse(0 {vdd:g} {FIRST_EDGE:.6g} 100p 100p {high:.6g} {PERIOD:.6g})",
        "rref refsrc fref 100",
        f"vdiv divsrc 0 pulse(0 {vdd:g} {FIRST_EDGE + offset * 1e-12:.6g} 100p 100p {high:.6g} {PERIOD:.6g})",
        "rdiv divsrc fdiv 100",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if value else 0:g}" for bit, value in enumerate(bits)]
    lines += [
        "",
        f"vctrl vctrl 0 {level_volts(vdd, level):.6g}",
        f".tran {STEP:.3g} {stop:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_point(vdd, temp, trim, level, offset):
    """Charge delivered into vctrl per reference cycle (C)."""
    name = f"pulse_t{trim}_{level}_{offset:+d}".replace("-", "m").replace("+", "p")
    _, vectors = sim.run(pulse_deck(vdd, temp, trim, level, offset), name)
    start = FIRST_EDGE + SETTLE_CYCLES * PERIOD - PERIOD / 4
    return measure.charge_per_cycle(vectors["time"], vectors["i(vctrl)"], start, PERIOD, COUNT_CYCLES)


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


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    own = corner["temp"]
    jobs = [(temp, trim, state) for temp in TEMPS.values() for trim in TRIMS for state in STATES]
    if own not in TEMPS.values():
        jobs += [(own, 0, state) for state in STATES]
    jobs += [(own, trim, state) for trim in TRIMS for state in ("up", "dn") if (own, trim, state) not in jobs]
    pulses = [(trim, level, offset) for trim in TRIMS for level in LEVELS for offset in OFFSETS_PS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: point(vdd, *job), jobs)))
        charges = dict(zip(pulses, pool.map(lambda job: pulse_point(vdd, own, *job), pulses)))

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

    # pulse transfer, charge per cycle against input offset, over the dc pump current
    ratios, slopes, offsets_ps = [], [], []
    for trim in TRIMS:
        for level, index in LEVELS.items():
            icp = (results[(own, trim, "up")]["out"][index] - results[(own, trim, "dn")]["out"][index]) / 2
            offsets = np.array(OFFSETS_PS) * 1e-12
            charge = np.array([charges[(trim, level, offset)] for offset in OFFSETS_PS])
            ratio = measure.fitted_slope(offsets, charge, FIT_SPAN_PS * 1e-12) / icp
            local = measure.local_slopes(offsets, charge) / icp
            zero = measure.zero_offset(offsets, charge) * 1e12
            ratios.append(ratio)
            slopes += list(local)
            offsets_ps.append(zero)
            print(f"cp_gain_ratio_{trim}_{level} = {ratio:.4f}")
            print(f"cp_offset_ps_{trim}_{level} = {zero:.3f}")
            if level == "mid":
                for offset, value in zip(OFFSETS_PS, charge):
                    tag = f"m{-offset}" if offset < 0 else f"{offset}"
                    print(f"cp_charge_fc_{trim}_{tag} = {value * 1e15:.4f}")
    print(f"cp_gain_ratio = {max(ratios, key=lambda value: abs(value - 1)):.4f}")
    print(f"cp_gain_ratio_max = {max(slopes):.4f}")
    print(f"cp_gain_ratio_min = {min(slopes):.4f}")
    print(f"cp_offset_ps = {max(offsets_ps, key=abs):.3f}")


if __name__ == "__main__":
    main()
