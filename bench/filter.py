import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebe import preset, sim  # noqa: E402

START, STOP, POINTS_PER_DECADE = 10e3, 200e6, 20


def deck(vdd):
    return f"""* filter admittance at vc_mid, preset gates off
{sim.includes()}
vdda vdda 0 {vdd:g}
ven en 0 {vdd:g}
xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias
xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf vctrl 0 0 0 0 0 vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf

* vctrl follows vc_mid at dc and carries the ac drive
ehold hold 0 vc_mid 0 1
vac vctrl hold dc 0 ac 1
.ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}
.end
"""


def values(folder=None):
    """R1, C1 and C2 of pll_lf at the corner that signoff has set, fitted to its admittance."""
    _, wave = sim.run(deck(sim.corner()["vdd"]), "filter_ac", folder)
    frequency = np.real(wave["frequency"])
    admittance = -wave["i(vac)"]
    return preset.fit_filter(frequency, admittance)


if __name__ == "__main__":
    fitted = values()
    print(f"r1_ohm = {fitted['r1_ohm']:.1f}")
    print(f"c1_pf = {fitted['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {fitted['c2_f'] * 1e12:.3f}")
    print(f"fit_residual = {fitted['residual']:.2e}")
