import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebe import sim  # noqa: E402
from model import noise  # noqa: E402
from model.params import ModelError  # noqa: E402

START, STOP, POINTS_PER_DECADE = 1e3, 100e6, 10
FIT_LOW, FIT_HIGH = 100e3, 10e6
STATES = {"both": (1, 1), "idle": (0, 0)}
BOLTZMANN = 1.380649e-23


def probe(vctrl):
    """vctrl held at its locked value, the current into it read as a voltage for .noise."""
    return (f"vhold hold 0 dc {vctrl:.5f} ac 1\n"
            "vsense vctrl hold 0\n"
            "hsense sense 0 vsense 1\n")


def control(name):
    # a summary at every point keeps each generator's own spectrum in the noise1 plot
    return (".control\n"
            f"noise v(sense) vhold dec {POINTS_PER_DECADE} {START:g} {STOP:g} 1\n"
            "setplot noise1\n"
            f"write {name}.raw all\n"
            ".endc\n.end\n")


def pump_deck(vdd, temp, trim, state, vctrl, name):
    """Bias and pump with up and dn held, output on the probe."""
    up, dn = STATES[state]
    level = lambda on: vdd if on else 0.0
    lines = [f"* pump noise, trim {trim}, {state}", sim.includes(), f".temp {temp:g}", "",
             f"vbias vdd_bias 0 {vdd:g}", f"vpump vdd_pump 0 {vdd:g}", f"ven en 0 {vdd:g}",
             "xbias en iref lo ml mid mh hi vdd_bias 0 pll_bias",
             "xpump up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdd_pump 0 pll_cp", "",
             f"vup up 0 {level(up):g}", f"vupb upb 0 {level(not up):g}",
             f"vdn dn 0 {level(dn):g}", f"vdnb dnb 0 {level(not dn):g}"]
    lines += [f"vtrim{bit} trim{bit} 0 {level((trim >> bit) & 1):g}" for bit in range(4)]
    return "\n".join(lines) + "\n\n" + probe(vctrl) + control(name)


def filter_deck(vdd, temp, vctrl, name):
    """Bias ladder and filter with every preset gate off, vctrl on the probe."""
    return (f"* filter noise\n{sim.includes()}.temp {temp:g}\n\n"
            f"vdda vdda 0 {vdd:g}\nven en 0 {vdd:g}\n"
            "xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_bias\n"
            "xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            "xlf vctrl 0 0 0 0 0 vc_lo vc_ml vc_mid vc_mh vc_hi vdda 0 pll_lf\n\n"
            + probe(vctrl) + control(name))


def noise_parts(vectors):
    """Frequency, thermal and flicker parts (A^2/Hz) of the probe current from ngspice's noise1 plot.

    The flicker part sums every generator named 1overf, and the rest of the total is thermal.
    """
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise sim.SimulationError(f"the noise table has no vector {key}")
    hertz = np.real(np.asarray(vectors["frequency"]))
    total = np.real(np.asarray(vectors["onoise_spectrum"])) ** 2
    generators = [np.real(np.asarray(value)) ** 2 for key, value in vectors.items() if key.endswith("1overf")]
    if not generators:
        raise sim.SimulationError("the noise table names no flicker generator, so its parts cannot be told apart")
    flicker = sum(generators)
    if hertz.size < 3 or total.shape != hertz.shape or not np.all(np.isfinite(total)) or not np.all(np.isfinite(flicker)):
        raise sim.SimulationError("the noise table is short or holds a non-finite density")
    if np.any(total <= 0) or np.any(flicker > total * (1 + 1e-6)):
        raise sim.SimulationError("the noise table's flicker part exceeds its total")
    return hertz, np.maximum(total - flicker, 0.0), flicker


def fit(hertz, density, low=FIT_LOW, high=FIT_HIGH):
    """White part and flicker coefficient over the band where the loop passes pump noise."""
    inside = (hertz >= low * (1 - 1e-6)) & (hertz <= high * (1 + 1e-6))
    try:
        return noise.fit_white_flicker(hertz[inside], density[inside])
    except ModelError as error:
        raise sim.SimulationError(str(error)) from None


def at(hertz, density, frequency):
    return float(np.interp(np.log(frequency), np.log(hertz), density))


def windowed(on, idle, share):
    """d S_on + (1 - d) S_idle: the pump's noise sampled by its on-window, share d of the period."""
    if not 0 < share < 1:
        raise sim.SimulationError(f"on-time share {share!r} lies outside 0 to 1")
    return share * on + (1 - share) * idle


def fit_error_pct(hertz, density, white, flicker, low=FIT_LOW, high=FIT_HIGH):
    inside = (hertz >= low * (1 - 1e-6)) & (hertz <= high * (1 + 1e-6))
    model = noise.white_flicker(white, flicker, hertz[inside])
    return float(100 * np.max(np.abs(model / density[inside] - 1)))


def pump_noise(corner, trim, vctrl, share, r1, c1, pool):
    """The [noise] entries of the pump and R1, and the figures behind them.

    share is the pump's on-time share of the reference period at lock, the detector's reset
    overlap over the period.
    """
    vdd, temp = corner["vdd"], corner["temp"]
    runs = {state: pool.submit(sim.run, pump_deck(vdd, temp, trim, state, vctrl, f"pumpnoise_{state}"),
                               f"pumpnoise_{state}") for state in STATES}
    runs["filter"] = pool.submit(sim.run, filter_deck(vdd, temp, vctrl, "filternoise"), "filternoise")
    parts = {name: noise_parts(run.result()[1]) for name, run in runs.items()}

    figures, fits = {}, {}
    for state in STATES:
        hertz, thermal, flicker = parts[state]
        fits[state] = fit(hertz, thermal + flicker)
        figures[f"cp_noise_thermal_pa_{state}"] = np.sqrt(at(hertz, thermal, 1e6)) * 1e12
        figures[f"cp_noise_flicker_pa_{state}"] = np.sqrt(at(hertz, flicker, 1e6)) * 1e12
        figures[f"cp_noise_fit_error_pct_{state}"] = fit_error_pct(hertz, thermal + flicker, *fits[state])
    white = windowed(fits["both"][0], fits["idle"][0], share)
    flicker = windowed(fits["both"][1], fits["idle"][1], share)
    figures["cp_noise_on_share_pct"] = 100 * share
    figures["cp_noise_pa"] = np.sqrt(white + flicker / 1e6) * 1e12

    # series voltage of R1 from the current that the filter drives into vctrl held still
    hertz, thermal, flicker_part = parts["filter"]
    voltage = (thermal + flicker_part) / noise.resistor_current(1.0, r1, c1, hertz)
    r1_white, r1_flicker = fit(hertz, voltage)
    figures["r1_noise_nv"] = np.sqrt(r1_white) * 1e9
    figures["r1_thermal_ratio"] = r1_white / (4 * BOLTZMANN * (temp + 273.15) * r1)
    figures["r1_noise_fit_error_pct"] = fit_error_pct(hertz, voltage, r1_white, r1_flicker)

    table = {"pump_white_a2_hz": white, "pump_flicker_a2": flicker,
             "r1_white_v2_hz": r1_white, "r1_flicker_v2": r1_flicker}
    return table, figures
