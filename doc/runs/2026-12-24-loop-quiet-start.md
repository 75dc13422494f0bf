# Loop bench from the model's quiet start

The loop bench took 52 to 54 minutes a corner in the CI run of 16a609d, against its own limit of 60,
because it ran 3.6 us of closed loop from a 1 ns phase error with vctrl preset 30 mV above its lock
point. This record gives the bench that starts from the model's settled state and its runs.

## Start

The preset offset is gone: vctrl starts at the lock point that the two secant runs give. A phase
error alone still settles slowly, because it excites the closed-loop pole near the filter's zero
(about 0.3 us) beside the fast one. The loop model built from the pump's unit currents, its pulse
transfer at the stored trim, the filter and the band's measured points gives the zero-node voltage
for which a 300 ps phase error decays on the fast pole alone (`model.compare.quiet_start`, a least
squares fit of the model's offsets 40 to 100 cycles after the start against the zero node). On the
committed parameter files the model settles to under 2 ps of drift in 20 cycles within 0.56 to
0.69 us from that start, against 0.97 to 1.39 us with the zero node at vctrl. The reference steps
at 1.15 us and the run ends 0.8 us later. The static phase error, the spur and the power are read
in the settled cycles before the step, since the end of the run lies in the step's slow tail.

## Runs

`signoff sim -j 1 signoff/pll.toml loop --corner C --out build/signoff/loopq-C`, the three corners
together on four cores beside three other workers' runs (load 3 to 5), on the bench of commit
023291f before its package option and period print were added (the deck with the plain supply is
the same). Extracted detector, pump, ring and phase buffers, the other blocks schematics. The long
run is the CI run of 16a609d on the same circuits (`doc/runs/2026-12-24-ci-13.md`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stored code, band and trim | 13, 4 | 15, 4 | 10, 3 |
| start: vctrl, zero node from vctrl, first offset | 0.9059 V, +5.80 mV, -321.1 ps | 0.8863 V, +3.95 mV, -354.3 ps | 0.7942 V, +4.06 mV, -300.2 ps |
| locked before the step, settled, drift over its last 20 cycles | 1, 1, -1.26 ps | 1, 1, -1.09 ps | 1, 1, -0.14 ps |
| locked at the end, offset drift there | 1, -2.72 ps | 1, -2.25 ps | 1, -1.07 ps |
| static phase error | 20.28 ps | 52.39 ps | 2.84 ps |
| the long run's static phase error | 21.96 ps | 54.96 ps | 3.01 ps |
| reference spur | -74.27 dBc | -75.72 dBc | -66.46 dBc |
| the long run's spur | -74.33 dBc | -76.12 dBc | -66.49 dBc |
| power | 7.294 mW | 5.497 mW | 9.586 mW |
| model against transistors | 7.59% | 5.38% | 4.44% |
| the long run's model agreement | 7.68% | 4.65% | 4.55% |
| vctrl locked, secant point against it | 0.9073 V, -1.4 mV | 0.8882 V, -1.8 mV | 0.7950 V, -0.8 mV |
| bench minutes | 15.7 | 15.0 | 16.4 |

At ff_cold the static phase error is the long run's within 0.17 ps and the spur within 0.03 dB. At
tt and ss_hot the short run reads 1.7 and 2.6 ps less, since the long run kept the worse of the
settled window and its end, and its ss_hot start had drifted 1.9 ps in its last 20 cycles at 2.0 us
(`doc/runs/2026-12-24-loop-step.md`). The secant's open-loop lock point lies 0.8 to 1.8 mV below the
closed loop's mean vctrl, which leaves the small drift of 1.1 to 1.3 ps at tt and ss_hot before the
step, inside the 2 ps that `settled_before_step` allows.

## Time

In the tt run the calibration's eight open-loop runs took 2.2 minutes, the secant and tap runs 1.0,
the wait for the pulse transfer 0.7, the phase run 0.3 and the closed loop 11.3 minutes (5.8
minutes a simulated microsecond). The old bench took 26.1 to 26.8 minutes alone and 52 to 54 in CI,
about twice its time alone, so the new one is expected near 30 minutes in CI; the CI record of
the next clean-clone run gives the figure.

The README's first command, `make loop CORNER=tt` in a fresh clone of 72e5064 (`git clone
/work/main`, then the command, on two cores beside another loop run and three workers' runs), ended
with exit 0 after 1172 s (19.5 minutes), with the tt figures above to the digit.

## Shorter tail and taps together

The CI run of 733ad87 (`doc/runs/2026-12-24-ci-14.md`) took 30.8 to 31.5 minutes a corner. Its
waveforms show the offset moving 4.6, 3.2 and 2.0 ps over the 20 cycles that end 70 cycles after
the step at tt, ss_hot and ff_cold (against 10 ps for lock), and the largest step-response error
falling within the first 50 cycles at every corner, so the run now ends 0.7 us after the step. The
open-loop runs at the five taps of the searched band, which the bracket, the gain count and the
model's curve need, now run together after the search and are recorded in the order of the taps.
`signoff sim -j 1 signoff/pll.toml loop --corner tt` with two at a time, beside the fault stage of
that CI run (load 11 to 15): locked 1, settled before the step, static phase error 20.322 ps, spur
-74.27 dBc, model against transistors 7.53%, offset drift at the end -4.55 ps, 24.8 minutes.

## In CI

With eight sign-off runs at a time the bench took 30.8 to 31.5 minutes a corner (CI run of
733ad87) and 29.8 to 37.7 (b955eb6), at a load of 13 to 17. With six at a time, and the taps of the
kept band fetched together, it took 16.8 to 21.2 minutes (CI run of a88ed05,
`doc/runs/2026-12-24-ci-16.md`), with the figures above but for ff_cold, where the tap runs start
in another order: 2.863 ps and 4.47%.
