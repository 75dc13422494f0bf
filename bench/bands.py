#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import measure, ring, sim  # noqa: E402

BANDS = 16
SETTLE = 6e-9
CYCLES = 14
STEPS_PER_CYCLE = 60
KVCO_STEP = 0.05
RETRIES = 3
PREDICTED_CYCLES = 12
PREDICTED_MARGIN = 0.9
KEEP_CYCLES = 11.5
EDGES = 11


def guess_mhz(band):
    # set high, so the time step stays fine; slower bands are rerun longer
    return 350.0 + 70.0 * band


def guessed_stop(band):
    return SETTLE + CYCLES / (0.6e6 * guess_mhz(band))


def deck(band, tap, vdd, temp, name, vctrl=None, stop=None):
    """One run: bias ladder, oscillator, eight buffers with their mux loads."""
    fastest = 1.6e6 * guess_mhz(band)
    stop = stop or guessed_stop(band)
    step = 1.0 / (fastest * STEPS_PER_CYCLE)
    bits = [vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]
    # .temp, since the header's .temp outranks an .options temp in the deck
    lines = [f"* band {band} at {tap}", sim.includes("bench/loads.spice"),
             f".temp {temp:g}", ".options method=trap", ""]

    lines += ["* supplies, measured apart",
              f"vvco vdd_vco 0 {vdd}", f"vbuf vdd_buf 0 {vdd}", f"vmux vdd_mux 0 {vdd}", f"vbias vdd_bias 0 {vdd}", ""]

    lines += ["* bias and ladder, iref sinking from the pump's diode-connected pfet",
              "ren en vdd_bias 1k",
              "xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdd_bias 0 pll_bias",
              "xiref iref iref vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58", ""]
    control = tap if vctrl is None else "vctrl"
    if vctrl is not None:
        # kvco runs only, the filter node held by the bench through its source resistance
        lines += [f"vset vset 0 {vctrl:.4f}", "rset vset vctrl 1k", "cset vctrl 0 2p", ""]

    lines += ["* band code through the register's output resistance"]
    lines += [f"vband{bit} bandsrc{bit} 0 {level}\nrband{bit} bandsrc{bit} band{bit} 1k" for bit, level in enumerate(bits)]
    lines += ["", "* oscillator, buffers, loads",
              f"xvco {control} band0 band1 band2 band3 " + " ".join(f"r{k}" for k in range(8)) + " vdd_vco 0 pll_vco"]
    lines += [f"xbuf{k} r{k} ph{k} tap{k} vdd_buf 0 pll_buf\nxmux{k} ph{k} vdd_mux 0 mux_inputs" for k in range(8)]
    lines += [f"ctap{k} tap{k} 0 3f" for k in range(8)]
    lines.append("")

    # start from one differential wavefront, since the mid-rail balance point is metastable
    lines += ["* start", ".ic " + " ".join(f"v(r{k})={vdd if k < 4 else 0.0}" for k in range(8)),
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", "",
              ".control", "set num_threads=1", "run",
              f"write {name}.raw v(r0) v(r4) v(ph0) v({control}) v(vc_lo) v(vc_hi) i(vvco) i(vbuf)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edges_after_start(vectors):
    differential = vectors["v(r0)"] - vectors["v(r4)"]
    edges = measure.crossings(vectors["time"], differential, 0.0, "rise")
    return edges[edges > SETTLE]


def analyse(vectors, vdd, band, control, fewest=EDGES):
    time = vectors["time"]
    edges = edges_after_start(vectors)
    if edges.size < fewest:
        raise measure.MeasurementError(f"band {band}: only {edges.size} rising edges after start-up")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    window = (time >= edges[0]) & (time <= edges[-1])

    def power(current):
        return measure.mean_power(time, -current, vdd, edges[0], edges[-1])

    return {"mhz": frequency / 1e6, "vco_mw": power(vectors["i(vvco)"]) * 1e3,
            "buf_mw": power(vectors["i(vbuf)"]) * 1e3,
            "vc_lo": float(np.mean(vectors["v(vc_lo)"][window])), "vc_hi": float(np.mean(vectors["v(vc_hi)"][window])),
            "vctrl": float(np.mean(vectors[f"v({control})"][window]))}


def point(job, stop=None, fewest=EDGES):
    """One band at one tap or control voltage, its frequency read from the rising edges after the settle.

    stop sets the first run's end in place of the guess's. A run that holds fewer than fewest edges
    is run again for longer.
    """
    band, tap, vdd, temp, vctrl = job
    name = f"band{band}_{tap}_{temp:g}" if vctrl is None else f"kvco{band}_{vctrl:.3f}_{temp:g}"
    for _ in range(RETRIES):
        _, vectors = sim.run(deck(band, tap, vdd, temp, name, vctrl, stop), name)
        edges = edges_after_start(vectors)
        if edges.size >= fewest:
            break
        # slower than the guess, so lengthen the run from the edges seen
        seen = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.5 / (vectors["time"][-1] - SETTLE)
        stop = SETTLE + 1.3 * CYCLES / seen
    return analyse(vectors, vdd, band, tap if vctrl is None else "vctrl", fewest)


def predicted_stop(band, mhz_first, mhz_last):
    """Stop for the cycles that the band's frequency needs, taken as straight in period between the end bands.

    PREDICTED_CYCLES at PREDICTED_MARGIN of that frequency, unless the guess's own stop is earlier
    and still holds KEEP_CYCLES, in which case the band keeps the guess's run.
    """
    period = (1.0 / mhz_first + (1.0 / mhz_last - 1.0 / mhz_first) * band / (BANDS - 1)) / 1e6
    guessed = guessed_stop(band)
    predicted = SETTLE + PREDICTED_CYCLES * period / PREDICTED_MARGIN
    return guessed if predicted >= guessed >= SETTLE + KEEP_CYCLES * period else predicted


def main():
    corner = sim.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    taps = ("vc_lo", "vc_hi")

    # the end bands on the guess, then the others for the cycles their frequency needs
    ends = [(band, tap) for band in (0, BANDS - 1) for tap in taps]
    inner = [(band, tap) for band in range(1, BANDS - 1) for tap in taps]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(ends, pool.map(lambda key: point((*key, vdd, temp, None)), ends)))

        def shortened(key):
            band, tap = key
            stop = predicted_stop(band, found[0, tap]["mhz"], found[BANDS - 1, tap]["mhz"])
            return point((band, tap, vdd, temp, None), stop)

        found.update(zip(inner, pool.map(shortened, inner)))
    results = [found[band, tap] for band in range(BANDS) for tap in taps]
    low = [results[2 * band]["mhz"] for band in range(BANDS)]
    high = [results[2 * band + 1]["mhz"] for band in range(BANDS)]

    # kvco around 800 MHz on the band whose window holds it nearest its middle
    inside = [band for band in range(BANDS) if low[band] <= 800.0 <= high[band]]
    if not inside:
        raise measure.MeasurementError("no band reaches 800 MHz inside the window")
    chosen = min(inside, key=lambda band: abs(800.0 - 0.5 * (low[band] + high[band])))
    vc_lo, vc_hi = results[0]["vc_lo"], results[0]["vc_hi"]
    target = vc_lo + (800.0 - low[chosen]) / (high[chosen] - low[chosen]) * (vc_hi - vc_lo)
    pair = [(chosen, "vctrl", vdd, temp, target + sign * KVCO_STEP) for sign in (-1, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        below, above = pool.map(point, pair)
    kvco = (above["mhz"] - below["mhz"]) / (above["vctrl"] - below["vctrl"])

    nearest = min(results, key=lambda result: abs(result["mhz"] - 800.0))
    print(f"vco_top_mhz = {high[BANDS - 1]:.2f}")
    print(f"vco_bottom_mhz = {low[0]:.2f}")
    print(f"band_overlap_pct = {ring.code_overlap_pct(low, high):.2f}")
    for band in range(BANDS):
        print(f"band{band}_lo_mhz = {low[band]:.2f}")
        print(f"band{band}_hi_mhz = {high[band]:.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"vc_lo_v = {vc_lo:.4f}")
    print(f"vc_hi_v = {vc_hi:.4f}")
    print(f"vco_power_mw = {nearest['vco_mw']:.3f}")
    print(f"buf_power_mw = {nearest['buf_mw']:.3f}")


def sweep(points=7):
    """Tuning curves of every band across the pump window, for the datasheet."""
    corner = sim.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    volts = np.linspace(0.30 * vdd - 0.05, 0.64 * vdd + 0.05, points)
    jobs = [(band, "vctrl", vdd, temp, float(volt)) for band in range(BANDS) for volt in volts]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(point, jobs))
    rows = [(job[0], result["vctrl"], result["mhz"]) for job, result in zip(jobs, results)]
    np.savetxt(sim.workdir() / "tuning.csv", rows, delimiter=",", fmt=["%d", "%.4f", "%.2f"],
               header="band,vctrl_v,frequency_mhz")
    print(f"tuning_points = {len(rows)}")


if __name__ == "__main__":
    sweep() if "--sweep" in sys.argv else main()
