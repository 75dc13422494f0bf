# Run time of the sign-off benches

The CI run of 2bf4a3f (record "CI run of 2bf4a3f") took 61.8 minutes on eight cores. Most of it is
simulation time of a few benches, run once for each corner, temperature and sample. The changes
below make some of those runs cheaper. Every row, corner, temperature, sample and fault is kept,
and no result passes from one run to another.

## Changes

| Bench | Change | Why the figures stay |
|---|---|---|
| phases | The secant steps that bring the ring to 800 MHz run the phase deck only to 6 ns plus 6 cycles (16.6 ns) in place of the whole 48.1 ns. One whole run then measures the spacing. The bench steps again on whole runs only if that run is outside the 0.05% frequency tolerance. | The first cycles give the frequency of the measured window to within 15 ppm (tt, from the waveform of a whole run), against a tolerance of 500 ppm. The spacing is measured on the same deck, window and time step as before. |
| drift, phases | Each short ring run of the band search and the secant steps is made once for a band and control voltage. The search used to run its last code and the code above a second time, and the secant steps ran vc_mid of the chosen band once more. | The repeated runs were the same deck, so their results are the same numbers. Three of the ten short runs of drift, and of the eleven of phases, go. |
| blocks, pump, bandhold, loop | The pulse-transfer deck of the detector and pump, and the detector and divider decks, use KLU. | KLU solves the same equations. No .noise analysis uses these decks, and the frozen decks of the noise bench drop KLU as before. |

## Runs

Each bench was run with `signoff sim -j 1 signoff/pll.toml BENCH --corner C`, with `--samples 0`
or `--samples 2` for phases and `--at temp=T` where the row has two temperatures. The runs before
the change used a copy of 32c41a0. The runs after it used 8e2317f (phases), 2175a3f (blocks, pump,
loop), 422ecda (drift, bandhold, and phases once more). The phases runs with samples ran while an
edit of the drift bench that changed only its long runs was in the tree, and phases makes none of
those. The detector and pump are extracted from layout, and the other blocks are schematics. Up to three simulations ran at once and other work shared
the machine, so wall times of the same deck vary by about 20% from run to run. Where a pair ran
side by side, it says so.

### phases

| Run | Before | After |
|---|---|---|
| tt, wall time | 202.8 s | 119.5 s |
| tt, phase decks | 81.3 s and 73.2 s (two whole runs) | 20.7 s (short) and 54.7 s (whole) |
| tt, spacing_error_ps | 0.007 | 0.009 |
| tt, frequency_mhz, vctrl_v, band | 799.98, 0.80400, 13 | 799.97, 0.80398, 13 |
| ff_cold, wall time | 201.7 s | 133.5 s |
| ff_cold, spacing_error_ps | 0.010 | 0.011 |
| ff_cold, frequency_mhz, vctrl_v, band | 799.96, 0.87865, 9 | 799.95, 0.87863, 9 |
| tt and samples 1 and 2, wall time | 590 s | 448 s |
| sample 1, spacing_error_ps (rise, fall) | 5.498 (5.498, 3.956) | 5.496 (5.496, 3.954) |
| sample 2, spacing_error_ps (rise, fall) | 5.906 (4.298, 5.906) | 5.903 (4.302, 5.903) |

The whole run now sits at the control voltage of one secant step from the short run, so it lands
4 to 8 kHz from where it did before. The spacing figures moved by 3 fs at most. That frequency
change accounts for about 2 fs on 156.25 ps, and a mismatch sample spreads by 20 to 30 fs from cycle
to cycle. The worst pair and edge are the same in every run. Every run needed one short and one
whole run, where it needed two whole runs before.

A further run at tt on 422ecda repeated all 29 figures of the run on 8e2317f to the digit. Its
short ring runs took 35.3 s for eight runs, where the runs above took 43 to 58 s for eleven.

### drift

| Run (tt, 105 C) | Before | After (422ecda) |
|---|---|---|
| wall time | 245.0 s | 256.7 s |
| short ring runs | 43.4 s, ten runs | 32.6 s, seven runs |
| long runs, side by side | 198.7 s and 200.7 s | 212.1 s and 223.3 s |
| band, vctrl_v, start_mhz | 13, 0.8801, 799.99 | 13, 0.8801, 799.99 |
| drift_start_pct, drift_change_pct, drift_pct | -0.0002, 0, 0.0002 | -0.0002, 0, 0.0002 |

The long runs are unchanged decks. They took longer after because of the load beside them.

### blocks, pump and loop

| Run | Before | After (2175a3f) |
|---|---|---|
| blocks at tt, wall time (ngspice time summed) | 539.9 s (791 s) | 530.2 s (785 s) |
| blocks at tt, printed figures | 204 | the same 204, every digit equal |
| pump at tt, 105 C, wall time | 101.3 s | 92.2 s |
| pump at ss_hot, -40 C, side by side | 120.5 s (pulse sweep 100.6 s) | 100.9 s (pulse sweep 83.6 s) |
| pulse-sweep deck of blocks at tt, on its own, side by side | 79.4 s | 70.4 s |
| loop at tt, wall time (pulse sweep beside the loop) | 893.5 s (91.3 s) | 913.6 s (71.4 s) |
| loop at tt, printed figures | 26 | the same 25 and loop_run_minutes |
| bandhold at tt, wall time (pulse sweep beside the band runs) | 232.1 s (110.1 s) | 240.9 s (82.4 s) |
| bandhold at tt, printed figures | 101 | the same 100 and bandhold_minutes |

The blocks figures include bandwidth 2.240 to 4.349 MHz, phase margin 53.01 to 55.43 degrees,
relock 1.770 us, rj_rms_ps 3.553, pump settling 2 cycles, zero offset -43.246 ps, pulse gain
1.3413, pump delay 4.79 ns, reset 243.9 ps and divider fmax 3000 MHz, before and after. The pump
bench gave cp_zero_offset_low_trim_ps 12.67 (tt, 105 C) and 211.61 (ss_hot, -40 C), with slopes
5.0061 and 6.0016 uA, before and after. The loop gave static phase error 43.675 ps, model error
16%, pulse gain 1.3412 and reset overlap 270.5 ps, before and after. The band-hold bench gave
band_hold_margin_pct 1.24, bandwidth at the other end 1.156 to 6.896 MHz and phase margin at the
other end 45.11 to 54.7 degrees, before and after. The pulse-sweep deck run on
its own gave the same nine charges per cycle to 0.1 aC and the same zero offset to 0.1 fs.

The loop's time is its closed-loop run (759 s and 782 s), 3.7 us at a 25 ps largest step, which is
50 steps of an 800 MHz cycle. The open-loop and secant runs took 109 s together, and the phase run 21 s.

## Tried and not taken

| Change | Result |
|---|---|
| KLU in the band-scan decks of bands | tt, 105 C: 70.5 s before, 76.8 s after, figures equal. Those decks last about 4 s, and KLU does not pay there. |
| drift long runs at exactly 50 steps a cycle (25 ps) | 10% faster, but drift_start_pct moved from -0.0002 to -0.0060. A whole number of steps a cycle lets the crossings' interpolation error beat slowly against the drift. |
| drift long runs at 50.5 steps a cycle of the found frequency (24.75 ps) | 18% faster on the long runs, drift_start_pct -0.0012 against -0.0002. Not shown to be numerical noise, so the 20 ps step stays. |
| pulse-transfer deck with a 20 ps or 40 ps largest step in place of 10 ps | 41 s and 31 s against 70 s, but the zero offset moved from -43.25 ps to -44.39 ps and -51.69 ps. |
| saving only the written vectors of the phase deck | No gain (32.9 s against 29.1 s for the short run). |
