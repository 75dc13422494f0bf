#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
from hebe import measure, ring, sim  # noqa: E402

SETTLE = 40e-9
CYCLES = 40
STEPS_PER_CYCLE = 200


def deck(vdd, temp, band, vctrl, stop):
    step = 1.0 / (drift.FASTEST * STEPS_PER_CYCLE)
    bits = [vdd * ((band >> bit) & 1) for bit in range(4)]
    lines = [f"* phase spacing, band {band}", sim.includes("bench/loads.spice"),
             f".options temp={temp} method=trap klu", "",
             f"vdda vdda 0 {vdd}", f"vmux vdd_mux 0 {vdd}", "",
             f"vset vset 0 {vctrl:.5f}", "rset vset vctrl 1k", "cset vctrl 0 2p"]
    lines += [f"vband{bit} bandsrc{bit} 0 {level:g}\nrband{bit} bandsrc{bit} band{bit} 1k" for bit, level in enumerate(bits)]
    lines += ["", "* core wiring: ph(k) from n(k+4), only tap0 drives the divider, modulus 8",
              "xvco vctrl band0 band1 band2 band3 " + " ".join(f"n{k}" for k in range(8)) + " vdda 0 pll_vco"]
    lines += [f"xbuf{k} n{(k + 4) % 8} ph{k} tap{k} vdda 0 pll_buf\nxmux{k} ph{k} vdd_mux 0 mux_inputs" for k in range(8)]
    lines += ["xdiv tap0 vdda vdda fdiv vdda 0 pll_div", "cw_tap0 tap0 0 10f", "cw_fdiv fdiv 0 15f", "",
              ".ic " + " ".join(f"v(n{k})={vdd if k < 4 else 0.0}" for k in range(8)),
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", "",
              ".control", "set num_threads=1", "run",
              "write spacing.raw " + " ".join(f"v(ph{k})" for k in range(8)) + " v(fdiv)", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = sim.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    band = drift.band_search(vdd, temp)
    vctrl, _ = drift.control_for_target(vdd, temp, band)
    stop = SETTLE + CYCLES / drift.TARGET * 1.1
    _, wave = sim.run(deck(vdd, temp, band, vctrl, stop), "spacing")
    time = wave["time"]
    keep = time >= SETTLE
    divided = measure.crossings(time[keep], wave["v(fdiv)"][keep], vdd / 2)
    if divided.size < 3:
        raise measure.MeasurementError("the divider does not run")
    worst = {}
    for edge in ("rise", "fall"):
        edges = [measure.crossings(time[keep], wave[f"v(ph{k})"][keep], vdd / 2, edge) for k in range(8)]
        period = (edges[0][-1] - edges[0][0]) / (edges[0].size - 1)
        errors = ring.spacing_errors(edges, period)
        for k, error in enumerate(errors):
            print(f"spacing_{edge}_{k}{(k + 1) % 8}_ps = {1e12 * (period / 8 + error):.2f}")
        worst[edge] = max(abs(error) for error in errors)
    print(f"band = {band}")
    print(f"frequency_mhz = {1e-6 / period:.2f}")
    print(f"divider_ratio = {(divided[-1] - divided[0]) / (divided.size - 1) / period:.3f}")
    print(f"spacing_error_rise_ps = {1e12 * worst['rise']:.3f}")
    print(f"spacing_error_fall_ps = {1e12 * worst['fall']:.3f}")
    print(f"systematic_spacing_ps = {1e12 * max(worst.values()):.3f}")


if __name__ == "__main__":
    main()
