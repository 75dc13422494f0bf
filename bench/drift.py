#!/usr/bin/env python3
import functools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import measure, ring, sim  # noqa: E402

TARGET = 800e6
MID = 0.47
SETTLE = 6e-9
SHORT_CYCLES = 10
LEAST_CYCLES = 5
STEPS_PER_CYCLE = 50
FASTEST = 1.25 * TARGET
EARLY = 100e-9
LATE = 3e-6
WIDTH = 50e-9
CHANGE = 100e-9
SECANT_STEPS = 3
NEAR = 0.01


def deck(name, vdd, temp, vctrl, bands, stop):
    """Ring, buffers and mux loads, vctrl held through 1 kohm; bands lists (time, code) from time 0."""
    step = 1.0 / (FASTEST * STEPS_PER_CYCLE)
    lines = [f"* {name}", sim.includes("bench/loads.spice"), f".options temp={temp} method=trap klu", "",
             f"vdda vdda 0 {vdd}", f"vmux vdd_mux 0 {vdd}", "",
             "* control held through a source resistance",
             f"vset vset 0 {vctrl:.5f}", "rset vset vctrl 1k", "cset vctrl 0 2p", "",
             "* band code through the register's output resistance, 100 ps edges"]
    for bit in range(4):
        points = [(0.0, vdd * ((bands[0][1] >> bit) & 1))]
        for time, code in bands[1:]:
            points += [(time, points[-1][1]), (time + 100e-12, vdd * ((code >> bit) & 1))]
        pwl = " ".join(f"{time:.4g} {level:g}" for time, level in points)
        lines += [f"vband{bit} bandsrc{bit} 0 pwl({pwl})", f"rband{bit} bandsrc{bit} band{bit} 1k"]
    lines += ["", "* oscillator, buffers, loads",
              "xvco vctrl band0 band1 band2 band3 " + " ".join(f"r{k}" for k in range(8)) + " vdda 0 pll_vco"]
    lines += [f"xbuf{k} r{k} ph{k} tap{k} vdda 0 pll_buf\nxmux{k} ph{k} vdd_mux 0 mux_inputs" for k in range(8)]
    lines += [f"ctap{k} tap{k} 0 3f" for k in range(8)]
    lines += ["", ".ic " + " ".join(f"v(r{k})={vdd if k < 4 else 0.0}" for k in range(8)),
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", "",
              ".control", "set num_threads=1", "run", f"write {name}.raw v(r0) v(r4)", ".endc", ".end", ""]
    return "\n".join(lines)


def edges(name, vdd, temp, vctrl, bands, stop):
    _, wave = sim.run(deck(name, vdd, temp, vctrl, bands, stop), name)
    return measure.crossings(wave["time"], wave["v(r0)"] - wave["v(r4)"], 0.0)


# The secant steps start from the band search's run at vc_mid.
@functools.cache
def frequency(vdd, temp, band, vctrl):
    """Ring frequency over SHORT_CYCLES of half the target after SETTLE.

    Five cycles are asked in that window, so a slow band far from the target still
    counts; near the target the window holds twenty.
    """
    name = f"short_b{band}_{vctrl:.4f}"
    stop = SETTLE + SHORT_CYCLES / (0.5 * TARGET)
    found = edges(name, vdd, temp, vctrl, [(0.0, band)], stop)
    return ring.window_frequency(found, SETTLE, stop, LEAST_CYCLES)


def band_search(vdd, temp):
    """Band nearest the target at vc_mid, the codes of each step run two at a time."""
    vctrl = MID * vdd

    def measure_codes(codes):
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda band: frequency(vdd, temp, band, vctrl), codes))

    return ring.band_for_target(measure_codes, TARGET)


def control_for_target(vdd, temp, band):
    """vctrl for the target in this band, by secant steps from vc_mid."""
    points = [(MID * vdd, frequency(vdd, temp, band, MID * vdd))]
    volts = MID * vdd + (0.05 if points[0][1] < TARGET else -0.05)
    for _ in range(SECANT_STEPS):
        points.append((volts, frequency(vdd, temp, band, volts)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise measure.MeasurementError(f"band {band}: no tuning between {v0:.3f} and {v1:.3f} V")
        volts = min(max(v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0), 0.2 * vdd), 0.8 * vdd)
    volts, hertz = points[-1]
    if abs(hertz - TARGET) > NEAR * TARGET:
        raise measure.MeasurementError(f"band {band}: the secant steps end at {hertz / 1e6:.1f} MHz")
    return volts, hertz


def main():
    corner = sim.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    band = band_search(vdd, temp)
    vctrl, start_hz = control_for_target(vdd, temp, band)

    # the change comes from the complement code, so every bit switches
    runs = {"start": ([(0.0, band)], 0.0), "change": ([(0.0, 15 - band), (CHANGE, band)], CHANGE)}

    def drift(item):
        label, (bands, origin) = item
        found = edges(f"drift_{label}", vdd, temp, vctrl, bands, origin + LATE + 1e-9)
        return label, ring.drift_pct(found, origin + EARLY, origin + LATE, WIDTH)

    with ThreadPoolExecutor(max_workers=2) as pool:
        drifts = dict(pool.map(drift, runs.items()))
    _, worst = ring.worst_drift_pct(drifts)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"start_mhz = {start_hz / 1e6:.2f}")
    print(f"drift_start_pct = {drifts['start']:.4f}")
    print(f"drift_change_pct = {drifts['change']:.4f}")
    print(f"drift_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
