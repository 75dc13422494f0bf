import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebe import preset, sim  # noqa: E402

import filter as filter_bench  # noqa: E402

RATIOS = {"lo": 0.30, "ml": 0.42, "mid": 0.47, "mh": 0.52, "hi": 0.64}
FIRST = ("lo", 0.6e-6)
STEPS = ["hi", "lo", "mid", "ml", "mh", "ml"]
STEP_TIME = 1.2e-6
EDGE = 200e-12
TOLERANCE = 2e-3


def gate_source(tap, vdd, schedule):
    """PWL of one preset input: high over the phases that select its tap."""
    points = [(0.0, 0.0)]
    for name, start, stop in schedule:
        if name != tap:
            continue
        level = [(start, 0.0), (start + EDGE, vdd), (stop, vdd), (stop + EDGE, 0.0)]
        points += [point for point in level if point[0] > points[-1][0]]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vpre_{tap} pre_{tap}_drv 0 pwl({text})\nrpre_{tap} pre_{tap}_drv pre_{tap} 1k"


def schedule():
    phases, time = [(FIRST[0], 0.0, FIRST[1])], FIRST[1]
    for tap in STEPS:
        phases.append((tap, time, time + STEP_TIME))
        time += STEP_TIME
    return phases


def common(vdd):
    return f"""{sim.includes()}
vdda vdda 0 {vdd:g}
ven en 0 {vdd:g}
xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias
xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf

* estimated loads on vctrl: ring starving gate and pump output drains
cring vctrl 0 60f
cpump vctrl 0 50f
"""


def settle_deck(vdd):
    phases = schedule()
    gates = "\n".join(gate_source(tap, vdd, phases) for tap in RATIOS)
    start = RATIOS[FIRST[0]] * vdd
    return f"""* preset steps between ladder taps
{common(vdd)}
{gates}

.ic v(vctrl)={start:.4f} v(xlf.nz)={start:.4f}
.save v(vctrl) {" ".join(f"v(vc_{tap})" for tap in RATIOS)}
.tran 0.5n {phases[-1][2] + 10e-9:.4e} 0 1n
.end
"""


def leak_deck(vdd):
    gates = "\n".join(f"vpre_{tap} pre_{tap} 0 0" for tap in RATIOS)
    return f"""* preset gates off, vctrl held at vc_mid
{common(vdd)}
{gates}
ehold hold 0 vc_mid 0 1
vprobe hold vctrl 0
.op
.end
"""


def main():
    vdd = sim.corner()["vdd"]

    _, wave = sim.run(settle_deck(vdd), "preset_settle")
    time, vctrl = wave["time"], wave["v(vctrl)"]
    worst, slowest = 0.0, 0.0
    previous = FIRST[0]
    for tap, start, stop in schedule()[1:]:
        target = float(wave[f"v(vc_{tap})"][time <= stop][-1])
        settle = preset.settling_time(time, vctrl, target, start, stop, TOLERANCE)
        print(f"preset_{previous}_{tap}_ns = {settle * 1e9:.1f}")
        worst = max(worst, settle)
        slowest = max(slowest, preset.tail_time_constant(time, vctrl, target, start, stop))
        previous = tap
    print(f"preset_settle_ns = {worst * 1e9:.1f}")
    print(f"preset_tau_ns = {slowest * 1e9:.1f}")

    _, point = sim.run(leak_deck(vdd), "preset_leak")
    print(f"preset_leak_na = {abs(float(point['i(vprobe)'][0])) * 1e9:.4f}")

    fitted = filter_bench.values()
    print(f"filter_r1_ohm = {fitted['r1_ohm']:.1f}")
    print(f"filter_c1_pf = {fitted['c1_f'] * 1e12:.3f}")
    print(f"filter_c2_pf = {fitted['c2_f'] * 1e12:.3f}")
    print(f"filter_fit_residual = {fitted['residual']:.2e}")


if __name__ == "__main__":
    main()
