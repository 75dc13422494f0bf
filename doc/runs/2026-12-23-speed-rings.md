# Run time of the ring benches

The ring benches `phases`, `drift` and `bands` were made cheaper without changing what a row
measures. Every row, corner, temperature and sample is kept, and no result passes from one run
to another.

## Changes

| Bench | Change | Why the figures stay |
|---|---|---|
| drift, phases | The band search measures codes 8 and 15 at vc_mid, then the code that a period straight in the code puts at 800 MHz and the code above it, two runs side by side, until it holds a bracket. It ends on the same band as successive approximation whenever the bands rise with the code (known-answer tests against successive approximation on 2000 rising banks). | Same band at every run below. |
| drift, phases | Short ring runs hold 10 cycles of 400 MHz after the 6 ns settle in place of 20, and ask at least 5 cycles. | From the saved waveforms, the shorter window gives the frequency within 6 ppm. |
| phases | The spacing is measured over 8 cycles (one divider period) after the same 20 ns settle, so the whole run ends at 33.1 ns in place of 48.1 ns. The divider ratio is taken from 10 ns on. The search run holds 3 cycles after 6 ns in place of 6, and the slope's run on the drift deck runs beside it. | The worst spacing of a mismatch sample lies in the first cycles after the settle. |
| bands | Bands 1 to 14 run for 12 cycles at 90% of the frequency that the period, straight in the code between bands 0 and 15, predicts, unless the guess's own run is shorter and still holds 11.5 predicted cycles. Bands 0 and 15 and the kvco runs are unchanged. | The ring is settled after 6 ns; at ss_hot the guess's runs of vc_lo were too short and ran a second time. |

The drift bench's long runs are unchanged. Both stay 3 us: the drift they guard against (a
floating bottom plate) grows over microseconds, and the start and change runs leave the bank in
different states. At tt, 105 C, the start run set the figure before and the change run after.

## Runs

`signoff sim -j 1 signoff/pll.toml BENCH --corner C` with `--at temp=T` for drift and bands and
`--samples 2` (samples 1, 2 and the nominal run) for phases, schematic netlists. Before: a copy of
ebce147. After: a copy of fa6895d. One bench of this work ran at a time (up to two ngspice runs),
beside two to four ngspice runs of other work on the machine. The logs carry no "Total elapsed
time", so ngspice time is summed from each deck's file times.

| Run | Before wall (ngspice) | After wall (ngspice) |
|---|---|---|
| drift tt 105 C | 229 s (422 s) | 205 s (397 s) |
| drift ff_cold -40 C | 270 s (487 s) | 234 s (452 s) |
| phases tt, samples 1 and 2, three jobs | 398 s (397 s) | 299 s (322 s) |
| phases ff_cold | 127 s (127 s) | 99 s (103 s) |
| bands tt 105 C | 85 s (165 s) | 75 s (147 s) |
| bands ff_cold -40 C | 92 s (176 s) | 73 s (143 s) |
| bands ss_hot -40 C | 109 s (164 s) | 81 s (159 s) |

Tolerances: band frequencies 0.01 MHz (one printed digit), drift figures 0.0005 percentage
points (limit 0.05), vctrl 0.1 mV, frequencies 0.01 MHz, spacing figures 0.01 ps (limit 8 ps),
cycle_spread_ps 0.02 ps.

| Figure that moved | Before | After |
|---|---|---|
| drift tt: vctrl_v, start_mhz | 0.8801, 799.99 | 0.8800, 799.98 |
| drift tt: drift_start_pct, drift_change_pct, drift_pct | -0.0002, 0, 0.0002 | -0.0001, 0.0002, 0.0002 |
| drift ff_cold | 0.8827, 800.01, 0, 0, 0 | the same |
| phases tt: spacing_error_ps, frequency_mhz | 0.009, 799.967 | 0.010, 799.963 |
| phases sample 1: spacing_error_ps, cycle_spread_ps | 5.496, 0.023 | 5.496, 0.011 |
| phases sample 2: spacing_error_ps, spacing_error_rise_ps, cycle_spread_ps | 5.903, 4.302, 0.032 | 5.902, 4.295, 0.013 |
| phases, every spacing mean | | within 0.007 ps |
| phases ff_cold | 0.011, cycle_spread_ps 0.001 | 0.011, 0 |
| bands tt: band2_hi_mhz, band8_hi_mhz | 402.87, 565.42 | 402.86, 565.43 |
| bands ff_cold: band5_hi, band11_hi, band13_lo (MHz) | 671.66, 984.80, 966.71 | 671.67, 984.79, 966.72 |
| bands ss_hot | | every figure equal |

cycle_spread_ps is the spread over the window, and a mismatch sample drifts slowly (about 1 fs a
nanosecond), so a window of 8 cycles shows less of it. Band, band_top, band_bottom, band_overlap,
kvco, powers and the worst pair are equal in every run.

## Targets

bands meets 1.5 minutes at every corner run (1.2 to 1.35 min). drift at tt (3.4 min) meets 3.5
minutes, ff_cold (3.9 min) does not, since its change run alone takes about 230 s. phases (about
1.7 min a job) stays above 1.2 minutes: its whole run and its search run on the phase deck are
most of it. Nothing was tried and not taken.
