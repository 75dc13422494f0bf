# First whole CI run

Run: `.ci/run` in a fresh clone of commit "Pump dummies resized, loads tied to their rails, preset
refined, ring start row, band drift table, runs recorded", with an empty HOME, on this machine's
eight cores. `signoff run signoff/pll.toml` took 26.3 minutes and ended SIGNOFF FAIL, because the
static phase error at ss_hot was not on the pending list. All figures are from schematic netlists.

## Loop bench (closed transistor loop at 800 MHz)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| locked_before_step | 1 | 0 | 1 |
| static_phase_error_ps | 43.4 | 110.6 (limit 100) | 12.3 |
| phase_offset_ps (signed) | -43.4 | -110.6 | -12.3 |
| ref_spur_dbc | -66.6 | -64.7 | -60.6 |
| power_mw | 3.78 | 2.58 | 5.15 |
| band, trim | 12, 6 | 15, 5 | 8, 7 |
| window slope (MHz/V) | 260 | 315 | 226 |
| preset_offset_mv | 35.2 | 52.9 | 27.5 |
| loop_devices | 431 | 431 | 431 |
| run time, one thread | 22.7 min | 22.7 min | 17.7 min |

The run times are with every other bench running beside them, so the machine was oversubscribed.
Alone, the same runs took 14 to 15.5 minutes. The static phase error at ss_hot is the second
recorded attempt at that row, after the pump's dummy diodes were resized (cp_offset_ps at trim 0
at ss_hot went from -93 to -29 ps, trim 7 stayed at -37 ps). The preset at ss_hot was 2.9 mV
outside the 50 mV that the plan allows, so the bench now takes two secant steps.

## Bands (at -40 C and 105 C)

| Figure | tt -40 | tt 105 | ss -40 | ss 105 | ff -40 | ff 105 |
|---|---|---|---|---|---|---|
| vco_top_mhz | 1234.6 | 1143.6 | 943.7 | 918.4 | 1541.3 | 1384.1 |
| vco_bottom_mhz | 312.8 | 302.7 | 209.4 | 212.6 | 446.7 | 421.2 |
| band_overlap_pct | 35.0 | 37.5 | 29.3 | 32.9 | 39.4 | 40.3 |
| kvco_mhz_per_v | 270 | 393 | 295 | 495 | 375 | 283 |
| vco_power_mw | 2.54 | 2.39 | 1.75 | 1.70 | 2.51 | 2.25 |
| buf_power_mw | 0.68 | 0.72 | 0.63 | 0.63 | 0.75 | 0.83 |

## Blocks (pump and detector)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cp_idle_pct | 0.026 | 0.011 | 0.083 |
| cp_mismatch_pct | 4.6 | 4.4 | 5.1 |
| cp_window_pct | 1.45 | 1.40 | 1.50 |
| cp_iunit_ua | 5.13 | 4.04 | 6.51 |
| cp_gain_ratio (worst trim) | 1.27 | 1.39 | 1.07 |
| cp_offset_ps (worst trim) | -12.1 | -36.6 | +22.6 |
| pfd_reset_ps | 183 | 236 | failed |
| pfd_offset_ps | -1.5 | -2.6 | failed |
| div_ok | 1 | 1 | failed |
| bias_static_uw | 517 | 395 | 682 |

At ff_cold the detector part stopped with "divider output is not periodic", although the divider
edges lay on a 10 ns grid. The check took a median of the edge times modulo the period, which
jumps between 0 and 10 ns for edges a femtosecond either side of the grid. It now measures the
wrapped distance from the grid (`hebe.measure.period_wander`). The blocks rows were all pending,
so this failure did not show in the verdict. `signoff sim signoff/pll.toml blocks --corner ff_cold`
after the fix gave pfd_reset_ps 146.4, pfd_offset_ps -0.48, div_ok 1 and div_fmax_mhz 3800.

## Latch

ring_starts was 1 at every corner at -40 C and 105 C.
