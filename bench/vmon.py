import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebe import measure, sim, vmon  # noqa: E402
from hebe.netlist import subcircuits  # noqa: E402

# near the monitor's trips as ratios of vdda, where the first ramp slows down
LOW_TRIP = 0.3106
HIGH_TRIP = 0.6309
HYSTERESIS = 0.0008
MID = 0.47
SPAN = 0.030
SOURCE = 1e3
EDGE = 200e-12
HOLD = 300e-9
SETTLE = 500e-9
OFF = 1e-6
STEP = 1e-9
FAST = 0.5e6
# The comparators' first stage settles in about 120 ns, so a ramp arrives late by its rate
# times that. Each trip is found on a 0.1 V/us ramp, then again at 10 and 1 mV/us from
# just before it, which leaves about 0.1 mV of lag.
COARSE = 0.1e6
PASSES = ((10e3, 0.025, 0.003), (1e3, 0.002, 0.0015))
FAR = 0.035
TAPS = {"low": "reflo", "high": "refhi"}
# the tap is read before the output's own hysteresis can move it
TAP_GUARD = 20e-9
KICK_SPAN = 100e-9
KICK_GUARD = 15e-9
MIM_F_PER_UM2 = 2e-15


class Ramp:
    """PWL corners of a source that holds and ramps, from its first level."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def hold(self, duration):
        time, level = self.points[-1]
        self.points.append((time + duration, level))

    def to(self, level, rate):
        time, start = self.points[-1]
        self.points.append((time + abs(level - start) / rate, level))

    @property
    def now(self):
        return self.points[-1][0]

    def pwl(self):
        return " ".join(f"{t:.6e} {v:.6f}" for t, v in self.points)


def survey(vdd):
    """The ramp through all four trips, and the (start, stop, output) window of each slow pass."""
    ramp, windows = Ramp(MID * vdd), []
    ramp.hold(HOLD)
    for output, low, high in (("low", LOW_TRIP * vdd - SPAN, (LOW_TRIP + HYSTERESIS) * vdd + SPAN),
                              ("high", (HIGH_TRIP - HYSTERESIS) * vdd - SPAN, HIGH_TRIP * vdd + SPAN)):
        first, second = (high, low) if output == "low" else (low, high)
        ramp.to(first, FAST)
        start = ramp.now
        ramp.to(second, COARSE)
        ramp.to(first, COARSE)
        windows.append((start, ramp.now, output))
    ramp.to(MID * vdd, FAST)
    ramp.hold(HOLD + OFF)
    return ramp, windows


def deck(vdd, ramp, disable=None, temp=None):
    enable = f"dc {vdd:g}" if disable is None else f"pwl(0 {vdd:g} {disable:.4e} {vdd:g} {disable + EDGE:.4e} 0)"
    return f"""* drift monitor on a vctrl ramp
{sim.includes("bench/loads.spice")}{"" if temp is None else f".temp {temp:g}"}
vdda vdda 0 {vdd:g}
vmon vmon_supply 0 {vdd:g}

* bias ladder and filter as in the core, presets off
vbias_en bias_en_drv 0 {vdd:g}
rbias_en bias_en_drv bias_en 1k
xbias bias_en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias
xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpre pre_drv 0 0
rpre pre_drv pre 1k
xlf vctrl pre pre pre pre pre vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf

* vctrl through a source resistance, the monitor's pin through a 0 V sense
vramp ramp 0 pwl({ramp.pwl()})
rramp ramp vctrl {SOURCE:g}
vsense vctrl vin 0
ven en_drv 0 {enable}
ren en_drv en 1k
xvmon vin en low high vmon_supply 0 pll_vmon
xlow low vdda 0 logic_input
xhigh high vdda 0 logic_input

.ic v(vctrl)={ramp.points[0][1]:.5f} v(xlf.nz)={ramp.points[0][1]:.5f}
.save v(vctrl) v(low) v(high) v(vc_lo) v(vc_hi) v(xvmon.reflo) v(xvmon.refhi) i(vsense) i(vmon)
.tran {STEP:.2e} {ramp.now:.4e} 0 {STEP:.2e}
.end
"""


def refine(vdd, output, edge, coarse, name, temp=None):
    """The trip again from just before it on slower ramps; the control keeps its direction.

    Returns the trip and the comparator's own tap just before the output moved.
    """
    falling = (output == "low") == (edge == "rise")
    sign = 1 if falling else -1
    found = coarse
    for index, (rate, before, after) in enumerate(PASSES):
        ramp = Ramp(found + sign * FAR)
        ramp.hold(HOLD)
        ramp.to(found + sign * before, FAST)
        ramp.hold(SETTLE)
        start = ramp.now
        ramp.to(found - sign * after, rate)
        ramp.hold(HOLD)
        _, wave = sim.run(deck(vdd, ramp, temp=temp), f"{name}_{index}")
        time = wave["time"]
        edges = measure.crossings(time, wave[f"v({output})"], vdd / 2, edge)
        if edges.size != 1 or edges[0] < start:
            raise measure.MeasurementError(f"{edges.size} {edge} edges of {output} in pass {index} near "
                                           f"{1e3 * found:.1f} mV, one on the slow ramp expected")
        found = float(np.interp(edges[0], time, wave["v(vctrl)"]))
        tap = float(np.interp(edges[0] - TAP_GUARD, time, wave[f"v(xvmon.{TAPS[output]})"]))
    return found, tap


def find_trips(vdd, edges=("rise", "fall"), temp=None, off=False, prefix="", taps=None):
    """The survey run and each output's trips read off it, then refined on slower ramps.

    Returns the survey's ramp, windows and vectors, and {output: {edge: volts}}. With off, the
    monitor is disabled for the survey's last OFF. A dict given as taps receives the comparator's
    own tap at each trip, keyed as the trips.
    """
    ramp, windows = survey(vdd)
    disable = ramp.now - OFF if off else None
    _, wave = sim.run(deck(vdd, ramp, disable, temp), f"{prefix}vmon")
    found = {}
    for start, stop, output in windows:
        coarse = vmon.trip_points(wave["time"], wave["v(vctrl)"], wave[f"v({output})"], vdd / 2, start, stop)
        refined = {edge: refine(vdd, output, edge, coarse[edge], f"{prefix}{output}_{edge}", temp)
                   for edge in edges}
        found[output] = {edge: trip for edge, (trip, _) in refined.items()}
        if taps is not None:
            taps[output] = {edge: tap for edge, (_, tap) in refined.items()}
    return ramp, windows, wave, found


def filter_c2():
    """The filter's C2 from the netlist, the capacitance that takes a kick on vctrl first."""
    cells = subcircuits(Path(sim.environment("SIGNOFF_NETLIST")).read_text())
    for words in cells.get("pll_lf", []):
        if words[0].lower() == "xc2":
            size = dict(word.lower().split("=") for word in words if "=" in word)
            return float(size["w"]) * float(size["l"]) * MIM_F_PER_UM2
    raise measure.MeasurementError("no xc2 in pll_lf")


def main():
    vdd = sim.corner()["vdd"]
    taps = {}
    ramp, windows, wave, trips = find_trips(vdd, off=True, taps=taps)
    time, control = wave["time"], wave["v(vctrl)"]
    enabled = time < ramp.now - OFF
    bottom = float(np.mean(wave["v(vc_lo)"][enabled]))
    top = float(np.mean(wave["v(vc_hi)"][enabled]))

    # low asserts on a falling control and releases on a rising one, high the other way round
    inside = vmon.window_distances(trips["low"], trips["high"], bottom, top)
    for name in ("low_fall", "low_rise", "high_rise", "high_fall"):
        print(f"vmon_{name}_inside_mv = {1e3 * inside[name]:.3f}")
    print(f"vmon_low_inside_mv = {1e3 * inside['low']:.3f}")
    print(f"vmon_high_inside_mv = {1e3 * inside['high']:.3f}")
    print(f"vmon_low_hysteresis_mv = {1e3 * vmon.hysteresis(trips['low'], 'fall'):.3f}")
    print(f"vmon_high_hysteresis_mv = {1e3 * vmon.hysteresis(trips['high'], 'rise'):.3f}")
    print(f"vmon_low_assert_ratio = {trips['low']['rise'] / vdd:.5f}")
    print(f"vmon_high_assert_ratio = {trips['high']['rise'] / vdd:.5f}")
    print(f"vc_lo_ratio = {bottom / vdd:.5f}")
    print(f"vc_hi_ratio = {top / vdd:.5f}")

    # asserting trip less the comparator's own tap in the same run, so the ladder's mismatch stays out
    for output in ("low", "high"):
        print(f"vmon_{output}_offset_mv = {1e3 * (trips[output]['rise'] - taps[output]['rise']):.3f}")
        print(f"vmon_{output}_tap_ratio = {taps[output]['rise'] / vdd:.5f}")

    # supply current with vctrl at vc_mid, on and then off
    supply = -wave["i(vmon)"]
    on = (HOLD / 2, HOLD)
    off = (time[-1] - OFF / 4, time[-1])
    print(f"vmon_current_ua = {1e6 * measure.integral(time, supply, *on) / (on[1] - on[0]):.3f}")
    print(f"vmon_off_current_na = {1e9 * measure.integral(time, supply, *off) / (off[1] - off[0]):.3f}")

    # charge into the vctrl pin at each trip of the survey, over the filter's C2
    sense = wave["i(vsense)"]
    kicks = []
    for start, stop, output in windows:
        for edge in ("rise", "fall"):
            found = measure.crossings(time, wave[f"v({output})"], vdd / 2, edge)
            found = found[(found >= start) & (found < stop)]
            kicks.append(vmon.step_charge(time, sense, float(found[0]), KICK_SPAN, KICK_GUARD))
    worst = max(kicks, key=abs)
    print(f"vmon_kick_fc = {1e15 * worst:.4f}")
    print(f"vmon_kick_mv = {1e3 * abs(worst) / filter_c2():.4f}")

    # mean input capacitance between the two windows, where the loop sits
    between = (windows[0][1], windows[1][0])
    charge = measure.integral(time, sense, *between)
    swing = np.interp(between[1], time, control) - np.interp(between[0], time, control)
    print(f"vmon_input_ff = {1e15 * charge / swing:.2f}")

    cells = subcircuits(Path(sim.environment("SIGNOFF_NETLIST")).read_text())
    devices = [words for words in cells["pll_vmon"] if words[0][0].lower() == "x"]
    print(f"vmon_devices = {len(devices)}")


if __name__ == "__main__":
    main()
