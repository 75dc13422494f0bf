#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import measure, sim  # noqa: E402

REFERENCE_PERIOD = 10e-9
CLOCK_PERIOD = 1.25e-9
SWEEP_PS = np.arange(-150.0, 151.0, 15.0)
SETTLE_CYCLES = 4
FMAX_SWEEP_MHZ = np.arange(900.0, 4001.0, 100.0)
FMAX_COARSE = 5


def header(corner, title):
    return (f"* {title}\n" + sim.includes()
            + f".param vdd={corner['vdd']}\n.temp {corner['temp']}\n"
            + ".options method=trap klu\n")


def supplies(vdd):
    lines = [f"v{name} vdda_{name} 0 {vdd}" for name in ("pfd", "div", "rx", "aux")]
    return "\n".join(lines) + f"\nvmid mid 0 {vdd / 2}\n"


def device(name, kind, drain, gate, source, bulk, width):
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n")


def pump_load(vdd):
    # the pump itself, mid-window at trim 3
    return (f"ven en 0 {vdd}\n"
            "xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda_aux 0 pll_bias\n"
            f"vctl vctl_src 0 {0.47 * vdd:.4f}\nrctl vctl_src vctrl 100\n"
            f"vtrim_hi trim_hi 0 {vdd}\n"
            "xcp up upb dn dnb trim_hi trim_hi 0 0 iref vctrl vdda_aux 0 pll_cp\n")


def clock_source(vdd, period, delay=0.0):
    # ring-node edges into a tap-sized inverter
    edge = min(80e-12, period / 6)
    high = period / 2 - edge
    return (f"vring ring 0 pulse(0 {vdd} {delay:.6g} {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})\n"
            + device("tapp", "p", "clk", "ring", "vdda_aux", "vdda_aux", 0.84)
            + device("tapn", "n", "clk", "ring", "0", "0", 0.42))


def select_sources(vdd, steps):
    """steps: list of (time, n) with n the modulus minus five; 100 ps edges through 1 kohm."""
    text = ""
    for bit in (0, 1):
        points, level = [], None
        for time, n in steps:
            value = vdd * ((n >> bit) & 1)
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(time, level), (time + 100e-12, value)]
            level = value
        pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        text += f"vsel{bit} sel{bit}_src 0 pwl({pwl})\nrsel{bit} sel{bit}_src n_sel{bit} 1k\n"
    return text


def reference_pwl(vdd, rises):
    edge = 250e-12
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + REFERENCE_PERIOD / 2, vdd),
                   (rise + REFERENCE_PERIOD / 2 + edge, 0.0)]
    return "vref ref_src 0 pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")\n"


def detector_deck(corner, rises, stop):
    vdd = corner["vdd"]
    return (header(corner, "detector with receiver and divider") + supplies(vdd)
            + reference_pwl(vdd, rises)
            + "rref ref_src ref_in 50\ncpin ref_in 0 0.5p\n"
            + "xrx ref_in fref vdda_rx 0 pll_refrx\n"
            + clock_source(vdd, CLOCK_PERIOD)
            + select_sources(vdd, [(0.0, 3)])
            + "xdiv clk n_sel0 n_sel1 fdiv vdda_div 0 pll_div\n"
            + "vhold hold_src 0 0\nrhold hold_src hold 1k\n"
            + "xpfd fref fdiv hold up upb dn dnb vdda_pfd 0 pll_pfd\n"
            + pump_load(vdd)
            + f".tran 2p {stop:.6g} 0 10p\n"
            + ".save v(ref_src) v(fref) v(fdiv) v(up) v(dn) v(upb) v(dnb) v(clk) "
              "i(vpfd) i(vdiv) i(vrx)\n.end\n")


def divider_deck(corner, period, steps, stop):
    vdd = corner["vdd"]
    return (header(corner, "divider") + supplies(vdd)
            + clock_source(vdd, period)
            + select_sources(vdd, steps)
            + "xdiv clk n_sel0 n_sel1 fdiv vdda_div 0 pll_div\n"
            + device("fdivp", "p", "mid", "fdiv", "mid", "vdda_aux", 1.0)
            + device("fdivn", "n", "mid", "fdiv", "mid", "0", 1.0)
            + f".tran {period / 100:.4g} {stop:.6g} 0 {period / 60:.4g}\n"
            + ".save v(clk) v(fdiv) v(ring)\n.end\n")


def detector_figures(corner, runs):
    vdd, half = corner["vdd"], corner["vdd"] / 2

    # probe the divider phase and the receiver delay
    probe_rises = [2e-9 + k * REFERENCE_PERIOD for k in range(8)]
    _, probe = runs.submit(sim.run, detector_deck(corner, probe_rises, 80e-9), "detector_probe").result()
    time = probe["time"]
    fref = measure.crossings(time, probe["v(fref)"], half, "rise")
    fdiv = measure.crossings(time, probe["v(fdiv)"], half, "rise")
    receiver_delay = np.median([t - r for r in probe_rises for t in fref if 0 < t - r < 2e-9])
    fdiv_late = fdiv[fdiv > 40e-9]
    if measure.period_wander(fdiv_late, REFERENCE_PERIOD) > 0.1e-9:
        raise measure.MeasurementError("divider output is not periodic at the reference period")
    anchor = fdiv_late[0] % REFERENCE_PERIOD

    # sweep the reference edge across the divider edge, one offset a cycle
    offsets = np.concatenate([np.zeros(SETTLE_CYCLES), SWEEP_PS * 1e-12])
    first = 2 * REFERENCE_PERIOD + anchor
    rises = [first + k * REFERENCE_PERIOD + d - receiver_delay for k, d in enumerate(offsets)]
    stop = rises[-1] + REFERENCE_PERIOD
    _, wave = runs.submit(sim.run, detector_deck(corner, rises, stop), "detector_sweep").result()
    time = wave["time"]
    fref = measure.crossings(time, wave["v(fref)"], half, "rise")
    fdiv = measure.crossings(time, wave["v(fdiv)"], half, "rise")
    up_pulses = measure.pulses(time, wave["v(up)"], half, 0, stop)
    dn_pulses = measure.pulses(time, wave["v(dn)"], half, 0, stop)

    difference, up_width, dn_width, overlap = [], [], [], []
    for index in range(SETTLE_CYCLES, len(rises)):
        window = (rises[index] - 1e-9, rises[index] + 3e-9)
        ref_edge = fref[(fref > window[0]) & (fref < window[1])]
        div_edge = fdiv[(fdiv > window[0] - 1e-9) & (fdiv < window[1])]
        ups = [p for p in up_pulses if window[0] < p[0] < window[1]]
        dns = [p for p in dn_pulses if window[0] < p[0] < window[1]]
        if len(ref_edge) != 1 or len(div_edge) != 1 or len(ups) != 1 or len(dns) != 1:
            raise measure.MeasurementError(f"cycle {index} lacks one edge or pulse on each side")
        (up_rise, up_fall), (dn_rise, dn_fall) = ups[0], dns[0]
        difference.append(div_edge[0] - ref_edge[0])
        up_width.append(up_fall - up_rise)
        dn_width.append(dn_fall - dn_rise)
        overlap.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    difference, up_width, dn_width, overlap = (np.array(v) * 1e12 for v in
                                               (difference, up_width, dn_width, overlap))
    order = np.argsort(difference)
    near = np.abs(difference) < 100
    offset = measure.line_zero(difference[near], up_width[near] - dn_width[near])

    # supply power over whole reference cycles of the sweep
    start, end = rises[SETTLE_CYCLES] - 1e-9, rises[SETTLE_CYCLES] - 1e-9 + 16 * REFERENCE_PERIOD
    power = {name: measure.mean_power(time, -wave[f"i(v{name})"], vdd, start, end) for name in ("pfd", "div", "rx")}

    return {
        "pfd_reset_ps": np.interp(0.0, difference[order], overlap[order]),
        "pfd_up_ps": np.interp(0.0, difference[order], up_width[order]),
        "pfd_dn_ps": np.interp(0.0, difference[order], dn_width[order]),
        "pfd_offset_ps": offset,
        "pfd_power_uw": power["pfd"] * 1e6,
        "div_power_uw": power["div"] * 1e6,
        "refrx_power_uw": power["rx"] * 1e6,
    }


def divides(corner, runs):
    """1 when each modulus in turn gives exactly its count, and no change gives a short cycle."""
    segment = 60e-9
    steps = [(0.0, 0)] + [(30e-9 + k * segment + 0.37e-9 * k, k) for k in range(1, 4)]
    stop = 30e-9 + 4 * segment
    _, wave = runs.submit(sim.run, divider_deck(corner, CLOCK_PERIOD, steps, stop), "divider_modes").result()
    half = corner["vdd"] / 2
    clock = measure.crossings(wave["time"], wave["v(ring)"], half, "rise")
    output = measure.crossings(wave["time"], wave["v(fdiv)"], half, "rise")
    counts, errors = measure.cycle_counts(clock, output)
    if np.any(errors > 0.2):
        return 0
    ends = [t for t, _ in steps[1:]] + [stop]
    for (begin, n), end in zip(steps, ends):
        inside = [c for c, first, second in zip(counts, output, output[1:])
                  if first > begin + 12e-9 and second < end]
        if len(inside) < 3 or any(c != n + 5 for c in inside):
            return 0
    for (change, new), (_, old) in zip(steps[1:], steps):
        spanning = [c for c, first, second in zip(counts, output, output[1:]) if first < change < second]
        if any(c < min(old, new) + 5 for c in spanning):
            return 0
    return 1


def works(corner, mhz):
    """1 when the divider at N = 5 counts every cycle of a clock at mhz."""
    period = 1e-6 / mhz
    deck = divider_deck(corner, period, [(0.0, 0)], 45 * period)
    _, wave = sim.run(deck, f"divider_{int(mhz)}mhz")
    half = corner["vdd"] / 2
    clock = measure.crossings(wave["time"], wave["v(ring)"], half, "rise")
    output = measure.crossings(wave["time"], wave["v(fdiv)"], half, "rise")
    output = output[output > 15 * period]
    if output.size < 4:
        return False
    counts, errors = measure.cycle_counts(clock, output)
    return bool(np.all(counts == 5) and np.all(errors < 0.2))


def highest_working(grid, coarse, test):
    """The last grid frequency below the first failing one, as a sweep upwards from the bottom finds it.

    Every coarse-th point and the top are tested first, all at once. Only the points between the
    last coarse pass and the first coarse fail follow, so a failure that spans a coarse point
    stops the search there as the sweep would; one narrower than the coarse step below the edge
    is not seen.
    """
    grid = list(grid)
    if not grid or coarse < 1:
        raise measure.MeasurementError("the divider search has no frequencies")
    first = sorted(set(range(0, len(grid), coarse)) | {len(grid) - 1})
    passed = dict(zip(first, test([grid[index] for index in first])))
    failing = [index for index in first if not passed[index]]
    if not failing:
        raise measure.MeasurementError(f"divider still works at {grid[-1]:g} MHz, the top of the sweep")
    top = failing[0]
    below = max([index for index in first if index < top], default=-1)
    between = list(range(below + 1, top))
    passed.update(zip(between, test([grid[index] for index in between])))
    edge = next(index for index in range(below + 1, top + 1) if not passed[index])
    if edge == 0:
        return 0.0
    return float(grid[edge - 1])


def fmax(corner, runs):
    return highest_working(FMAX_SWEEP_MHZ, FMAX_COARSE,
                           lambda points: list(runs.map(lambda mhz: works(corner, mhz), points)))


def report(figures):
    """Print the figures; return them with the detector's two in seconds for the model."""
    for name in ("pfd_reset_ps", "pfd_up_ps", "pfd_dn_ps", "pfd_offset_ps", "div_ok", "div_fmax_mhz",
                 "pfd_power_uw", "div_power_uw", "refrx_power_uw"):
        print(f"{name} = {figures[name]:.4g}")
    return {"reset_s": figures["pfd_reset_ps"] * 1e-12, "offset_s": figures["pfd_offset_ps"] * 1e-12, **figures}


def main():
    corner = sim.corner()
    with ThreadPoolExecutor(max_workers=2) as runs:
        figures = detector_figures(corner, runs)
        figures["div_ok"] = divides(corner, runs)
        figures["div_fmax_mhz"] = fmax(corner, runs)
    return report(figures)


if __name__ == "__main__":
    main()
