# Run time of the loop and bandhold benches

The closed-loop deck takes most of the loop bench's time, and it can't get cheaper without changing the
figures. The bandhold bench now makes fewer runs at corners where codes lose their rate, and keeps both
of its workers busy. Every printed figure of the bandhold run at tt is equal to the digit.

## Changes

| Bench | Change | Why the figures stay |
|---|---|---|
| vmon, bandhold | One function in the vmon bench runs the survey and refines the trips, and bandhold calls it once for each temperature end as a job of its own. | The decks are the same text. The vmon bench at ss_hot, 105 C printed every figure as in the CI run of 73f3776, and its decks equal that run's. |
| bandhold | The trip figures take the loop figures at the other end's lock point from the case, where they were already computed. | The same parameters give the same figures. The model takes about 9 ms, so this saves no run time. |
| bandhold | A code whose band does not reach its rate at the other end gets no runs for its trip figures, and a curve whose vc_lo and vc_hi runs do not bracket the rate gets no inner tap runs. | Those runs fed only figures that were then dropped. No code at tt loses its rate, so this saves runs only at ff_cold, where 8 stored codes do. |
| bandhold | The runs of each stored code, each temperature end, each curve's taps and each set of pump points are asked for together. | Each run is keyed by its deck's inputs and made once, so the order changes nothing. |

## Runs

Every run used `signoff sim -j 1 signoff/pll.toml BENCH --corner C --out build/signoff/NAME` after
`make layout`. The detector and pump are extracted from layout and the other blocks are schematics. The
other work on the machine ran four to six simulations beside these runs.

| Bench, corner | Commit | Wall time | ngspice time summed | Figures |
|---|---|---|---|---|
| loop, ff_cold | ebce147 | 1077 s (loop_run_minutes 17.9) | 1154 s, closed-loop deck 941 s | as in the CI run of 73f3776 |
| bandhold, tt | ebce147 | 296 s (bandhold_minutes 4.90) | 636 s by file times, 152 s by log lines | 179 |
| bandhold, tt, with the pulse sweep on one of two workers | working tree, not kept | 359 s (5.94) | 710 s by file times | 179, equal |
| bandhold, tt | the commit of this record | 264 s (4.35) | 600 s by file times, 144 s by log lines | 179, equal |

The bands and kvco decks write their raw file from a control block and print no elapsed time, so
their time is taken from the deck and log file times. The bandhold bench runs the pulse sweep beside its
two workers, three simulations at once for the sweep's 80 s, in both runs. With the sweep moved onto one
of the two workers, the bench used at most two simulations at once but took 359 s, so that form was not
kept. The bandhold run at ff_cold and the loop runs after the change were not made.

## Why the closed-loop deck stays

At ff_cold the closed-loop deck alone took 941 s, above the 11 minutes aimed at for the whole bench. It
already uses KLU. Its 3.7 us at a 25 ps largest step take 160,000 to 171,000 time points, about one a
largest step, so the step is the limit. The detector-input offset, averaged over 20 reference cycles as
static_phase_error_ps reads it, still moves by several ps near the step and at the end in the CI run
of 73f3776.

| Corner | 2.0 us | 2.2 us | 2.5 us (step) | 3.4 us | 3.7 us (end) |
|---|---|---|---|---|---|
| tt | -36.3 ps | -43.6 ps | -43.8 ps | -34.4 ps | -37.6 ps |
| ss_hot | -42.2 ps | -43.7 ps | -45.9 ps | -43.8 ps | -45.9 ps |
| ff_cold | -23.5 ps | -22.2 ps | -18.1 ps | -15.5 ps | -18.3 ps |

A step moved earlier or a shorter tail would therefore move static_phase_error_ps, the offsets and
their drift by several ps. A changed solver tolerance or step would move the same trajectory. The
open-loop runs before the closed loop took 130 s at ff_cold. Each starts its vctrl from the ladder taps
that the run before it left, which move by up to 0.9 mV over the first runs, so running them side by
side changes their decks.

## Tried and not taken

| Change | Result |
|---|---|
| bandhold with the pulse sweep as the first job of two workers | 359 s against 296 s at tt, the same 179 figures |
| loop: the tap runs that only the model reads, run after the pulse sweep beside the closed loop | written, not run. It saves one open-loop run (about 10 s) at tt and ss_hot and none at ff_cold, where calibration runs every tap. |
