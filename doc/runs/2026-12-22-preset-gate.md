# Blocks bench with the measured preset gates

The loop model presets vctrl through each tap's measured gate, a conductance against the voltage
across it, which the blocks bench fits from its preset runs of the ladder and filter (see the
parameter file in the model reference). Before, the bench fitted one time constant and stopped at
ss, 1.71 V and -40 C, where that fit departed from the run by 16.8 mV rms.

## Runs

All three runs are from schematic netlists with the detector and pump extracted from their layout, after
`make layout`. The model figures come from the loop model with the parameter file that the run
writes.

| Command | Code | Time |
|---|---|---|
| `signoff sim signoff/pll.toml blocks --corner ss_hot --at temp=-40 --out build/signoff/blocks-ss_cold` | commit "Blocks bench fits each tap's preset gate from the zero node and vctrl, writes the gate tables and no longer stops on the single time constant" | 9.7 min |
| `signoff sim signoff/pll.toml blocks --corner tt --out build/signoff/blocks-tt` | commit "Loop model: the pump's output follows its switches after the measured charge delay, which the blocks bench takes from the pulse sweep" | 9.6 min |
| `signoff sim bench/crossings.toml blocks --corner ss_cold --out build/crossings/blocks-ss_cold` | commit "Step delay record: the deck's phase drift at moved reference breakpoints; README on the pump delay and the package's preset" | 8.8 min |

The runs at ss, 1.71 V and -40 C went through to the end, at the locked corner's other temperature
and at the crossing ss_cold, whose pump runs at pump_trim 2. The runs at tt and at the crossing also
measured the pump's charge delay and gave it to the model.

## Preset

| Tap, preset from | ss, 1.71 V, -40 C: gate fit rms (mV) | single time constant (ns) | tt: gate fit rms (mV) | single time constant (ns) |
|---|---|---|---|---|
| vc_lo, from vc_hi | 3.17 | 61.62 | 3.37 | 48.64 |
| vc_ml, from vc_mh | 0.90 | 69.55 | 0.95 | 56.20 |
| vc_mid, from vc_lo | 1.55 | 64.30 | 1.65 | 53.01 |
| vc_mh, from vc_ml | 0.91 | 66.50 | 0.97 | 53.12 |
| vc_hi, from vc_lo | 2.98 | 86.05 | 3.28 | 56.06 |

The bench accepts 2% of each step, which is 11.6 mV for vc_lo and vc_hi and 3.4 mV for vc_ml and
vc_mh. The single time constants are printed and written as before but no longer checked.

## Loop figures

| Figure | ss_hot at -40 C | crossing ss_cold | tt |
|---|---|---|---|
| bandwidth, N = 5 / 6 / 7 / 8 (MHz) | 2.209 / 3.294 / 2.755 / 3.103 | 2.501 / 3.777 / 3.153 / 3.558 | 4.218 / 4.480 / 2.862 / 4.562 |
| worst phase margin (deg) | 57.74 | 53.32 | 52.75 |
| relock 500 to 800 MHz (us) | 1.170 | 1.040 | 1.690 |
| rj_rms_ps at 800 MHz | 3.798 | 3.773 | 3.189 |
| pump charge delay in the model (ns) | none | 5.21 | 4.40 |
| codes at 800 MHz (band, trim) | 15, 2 | 15, 2 | 13, 3 |
| pump settling (cycles) | 2 | 2 | 2 |

The preset gate fits at the crossing equal those at ss_hot at -40 C, since the filter and ladder
see the same corner. The crossing's pump zero offset is 134.6 ps.

The run at ss, 1.71 V and -40 C predates the pump delay. The pulse sweep of that run gives 4.69 ns,
and the loop model with its parameter file and that delay gives 2.318 / 3.503 / 2.918 / 3.296 MHz,
a worst margin of 54.43 deg and a relock of 1.090 us (recomputed, not a bench run). At tt the
delay lowers the worst margin from 56.68 to 52.75 deg and raises the bandwidth for N = 8 from
4.259 to 4.562 MHz. All of these figures meet their rows.

The committed parameter files were not made again. They load as before, with the linear gate of
`preset_tau_s` and no pump delay. The bench was not run at ss_hot at 105 C, at ff_cold or at the
other four crossings.
