#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
from hebe import measure, phases, sim  # noqa: E402

TARGET = drift.TARGET
COUNT = 8
IDEAL = 1.0 / (TARGET * COUNT)
SETTLE = 20e-9
CYCLES = 8
STEPS_PER_CYCLE = 200
TOLERANCE = 5e-4
REFINE_RUNS = 4
SEARCH_SETTLE = 6e-9
SEARCH_CYCLES = 3
SEARCH_NEAR = 0.01
MEASURE_RUNS = 3
SLOPE_STEP = 0.01
MUX_LOADS = 4


def deck(name, vdd, temp, band, vctrl, stop):
    step = 1.0 / (TARGET * STEPS_PER_CYCLE)
    lines = [f"* {name}", sim.includes(), f".options temp={temp} method=trap klu", "",
             f"vdda vdda 0 {vdd}", f"vmux vdd_mux 0 {vdd}", "",
             "* control and band code through the driver's source resistance",
             f"vset vset 0 {vctrl:.5f}", "rset vset vctrl 1k", "cset vctrl 0 2p"]
    for bit in range(4):
        lines += [f"vband{bit} bandsrc{bit} 0 {vdd * ((band >> bit) & 1):g}", f"rband{bit} bandsrc{bit} band{bit} 1k"]

    lines += ["", "* core wiring, ph(k) from n(k)",
              "xvco vctrl band0 band1 band2 band3 " + " ".join(f"n{k}" for k in range(COUNT)) + " vdda 0 pll_vco"]
    for k in range(COUNT):
        lines += [f"xbuf{k} n{k} ph{k} tap{k} vdda 0 pll_buf"]
    lines += ["xdiv tap0 vdda vdda fdiv vdda 0 pll_div", "cw_tap0 tap0 0 10f", "cw_fdiv fdiv 0 15f"]

    # A0 selected (S0 = S1 = 0), the other data inputs at ground, so every load sees the
    # selected path switch behind it
    lines += ["", "* phase mux loads"]
    for k in range(COUNT):
        lines += [f"cw_ph{k} ph{k} 0 20f"]
        for load in range(MUX_LOADS):
            out = f"mux{k}_{load}"
            lines += [f"xmux{k}_{load} ph{k} 0 0 0 0 0 0 0 vdd_mux vdd_mux {out} sky130_fd_sc_hd__mux4_1",
                      f"c{out} {out} 0 5f"]

    # The divider's dynamic nodes can defeat the operating point under mismatch, and the
    # transient op then crawls, so the run starts from rest with the ring and its inputs set.
    levels = {"vctrl": vctrl, **{f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(4)},
              **{f"n{k}": vdd if k < 4 else 0.0 for k in range(COUNT)}}
    lines += ["", ".ic " + " ".join(f"v({node})={level:.5g}" for node, level in levels.items()),
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g} uic", "",
              ".control", "set num_threads=1", "run",
              f"write {name}.raw " + " ".join(f"v(ph{k}) v(n{k})" for k in range(COUNT)) + " v(fdiv)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measured(name, vdd, temp, band, vctrl, settle=SETTLE, cycles=CYCLES):
    stop = settle + (cycles + 2.5) / TARGET
    _, wave = sim.run(deck(name, vdd, temp, band, vctrl, stop), name)
    edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2)
    edges = edges[edges >= settle]
    if edges.size < cycles + 1:
        raise measure.MeasurementError(f"{name}: only {edges.size} ph0 edges after settling")
    return (edges.size - 1) / (edges[-1] - edges[0]), wave


def main():
    corner = sim.corner()
    vdd, temp = corner["vdd"], corner["temp"]

    # band and a first control point on the drift bench's ring, then secant steps on this deck,
    # the slope's run beside this deck's first run
    band = drift.band_search(vdd, temp)
    vctrl, start_hz = drift.control_for_target(vdd, temp, band)
    with ThreadPoolExecutor(max_workers=2) as pool:
        above = pool.submit(drift.frequency, vdd, temp, band, vctrl + SLOPE_STEP)
        first = pool.submit(measured, "phases_search_0", vdd, temp, band, vctrl, SEARCH_SETTLE, SEARCH_CYCLES)
        above, (first_hz, _) = above.result(), first.result()
    slope = (above - start_hz) / SLOPE_STEP
    if not slope > 0:
        raise measure.MeasurementError(f"band {band}: frequency does not rise with vctrl near {vctrl:.3f} V")

    points = []

    def step(hertz):
        nonlocal slope, vctrl
        points.append((vctrl, hertz))
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        vctrl += (TARGET - hertz) / slope

    # The first steps run this deck only to its first cycles, whose frequency is within a few
    # tens of ppm of the measured window's. One step from within 1% lands well inside the tolerance.
    for run in range(REFINE_RUNS):
        hertz = first_hz if run == 0 else measured(f"phases_search_{run}", vdd, temp, band, vctrl, SEARCH_SETTLE,
                                                   SEARCH_CYCLES)[0]
        step(hertz)
        if abs(hertz - TARGET) <= SEARCH_NEAR * TARGET:
            break
    search_runs = run + 1

    # whole runs until one is within the tolerance
    for run in range(MEASURE_RUNS):
        hertz, wave = measured(f"phases_{run}", vdd, temp, band, vctrl)
        if abs(hertz - TARGET) <= TOLERANCE * TARGET:
            break
        step(hertz)
    phases.check_frequency(hertz, TARGET, TOLERANCE)

    time = wave["time"]
    # the window holds one divider period, so the ratio is taken from half the settling time on
    divided = measure.crossings(time, wave["v(fdiv)"], vdd / 2)
    divided = divided[divided >= SETTLE / 2]
    if divided.size < 2:
        raise measure.MeasurementError("the divider does not run")
    tables = {}
    for edge in ("rise", "fall"):
        found = [measure.crossings(time, wave[f"v(ph{k})"], vdd / 2, edge) for k in range(COUNT)]
        tables[edge] = phases.cycle_spacings(found, SETTLE, CYCLES, IDEAL)
    distance, edge, cycle, first, spacing = phases.worst_error(tables, IDEAL)

    for edge_name, table in tables.items():
        for k, mean in enumerate(table.mean(axis=0)):
            print(f"spacing_{edge_name}_{k}{(k + 1) % COUNT}_ps = {1e12 * mean:.3f}")
        print(f"spacing_error_{edge_name}_ps = {1e12 * np.max(np.abs(table - IDEAL)):.3f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"secant_runs = {search_runs}")
    print(f"measured_runs = {run + 1}")
    print(f"frequency_mhz = {hertz / 1e6:.3f}")
    print(f"divider_ratio = {(divided[-1] - divided[0]) / (divided.size - 1) * hertz:.3f}")
    print(f"cycle_spread_ps = {1e12 * max(np.ptp(table, axis=0).max() for table in tables.values()):.3f}")
    print(f"worst_pair_from = {first}")
    print(f"worst_pair_rising = {int(edge == 'rise')}")
    print(f"worst_spacing_ps = {1e12 * spacing:.3f}")
    print(f"spacing_error_ps = {1e12 * distance:.3f}")


if __name__ == "__main__":
    main()
