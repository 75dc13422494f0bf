# Run time of the loop bench, second round

A shorter closed-loop deck was measured at the three corners and not kept. With a 10 mV preset and
the reference step at 1.5 us the bench ran in 11.2 to 16.0 minutes beside one other run, against
16.0 (tt) and 19.7 minutes (ff_cold) for the deck of main, and every row but one was met.
Model agreement at tt read 22.05% against the limit of 20%, because the tt loop at the bench's 25 ps step does not hold one offset. It hunts
between two offsets about 10 ps apart, and the step response differs with the offset it starts
from. The bench keeps STEP_AT = 2.5 us, AFTER_STEP = 1.2 us and the 30 mV preset, and it now
compares the model only from a start that `settled_before_step` accepts.

## Runs

Every bench run used `make layout`, then
`signoff sim -j 1 signoff/pll.toml loop --corner C --out build/signoff/NAME`, two runs at a time on
a machine shared with other work. The detector and pump are extracted from layout and the other
blocks are schematics, as in the CI run of ae846af. The 1.5 us and 1.9 us rows ran from the working
tree with the constants below in `bench/loop.py` and are not committed.

| Name | Corner | Bench constants | Beside | Wall time | loop_run_minutes | Closed-loop deck |
|---|---|---|---|---|---|---|
| base-tt | tt | main (247f316): preset 30 mV, step at 2.5 us, 1.2 us after | base-ff_cold | 966 s | 16.04 | 824 s |
| base-ff_cold | ff_cold | main | base-tt | 1186 s | 19.71 | 1015 s |
| new1-tt | tt | preset 10 mV, step at 1.5 us, 1.2 us after | new1-ss_hot | 794 s | 13.18 | 661 s |
| new1-ss_hot | ss_hot | as new1-tt | new1-tt | 675 s | 11.20 | 556 s |
| new1-ff_cold | ff_cold | as new1-tt | step19-tt | 960 s | 15.95 | 781 s |
| step19-tt | tt | preset 10 mV, step at 1.9 us, 1.2 us after | new1-ff_cold | 867 s | 14.38 | 712 s |

The open-loop runs, the divider phase run and the pump's follow-up runs took 2.3 minutes at tt
and 2.8 minutes at ff_cold, so the closed-loop deck is 85% of the bench. It costs 205 to 290 s for
each simulated microsecond. A bench of 11 minutes alone at ff_cold would therefore need a
closed-loop deck of about 2.0 us.

Two closed-loop decks of base-tt and base-ff_cold were also rerun with ngspice alone, 1.8 us long,
with vctrl and the filter's internal node preset 10 mV above the secant result (the deck of the
bench with its `.ic` and stop time edited, the same reference edges, run as `ngspice -b -r NAME.raw
NAME.sp` with `SPICE_USERINIT_DIR` on the start-up folder that signoff wrote for base-tt). They took 408 s and 495 s of
ngspice time and gave the settling times of the 10 mV preset below.

## Figures

The runs of main (base-tt, base-ff_cold) equal the CI run of ae846af in every figure that the
README's results table gives for it, to its digits. ss_hot was not rerun on main, and its column
holds the README's figures of the CI run.

| Figure | tt, base | tt, new1 | tt, step19 | ss_hot, CI | ss_hot, new1 | ff_cold, base | ff_cold, new1 |
|---|---|---|---|---|---|---|---|
| locked, before the step, settled before the step | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| static_phase_error_ps | 43.803 | 39.908 | 44.806 | 45.9 | 45.296 | 18.283 | 24.014 |
| offset before the step, at the end (ps) | -43.802, -37.113 | -34.449, -39.793 | -44.863, -36.442 | | -42.77, -45.231 | -18.174, -18.276 | -24.077, -18.275 |
| drift before the step, at the end (ps) | 0.58, -10.167 | -0.378, -2.145 | 1.945, -6.604 | | -1.454, -1.205 | 0.056, -0.261 | 1.259, -0.232 |
| ref_spur_dbc | -70.8 | -72.25 | -70.47 | -74.9 | -75.28 | -66.64 | -66.73 |
| power_mw | 3.6726 | 3.6726 | 3.6726 | | 2.8737 | 5.0483 | 5.0483 |
| model_error_pct | 15.71 | 22.05 (missed) | 15.60 | 13.4 | 14.45 | 8.57 | 8.22 |
| vctrl_locked_v, preset_offset_mv | 0.8093, 29.5 | 0.8092, 9.5 | 0.8093, 9.5 | | 0.8555, 9.5 | 0.8846, 30.3 | 0.8846, 10.3 |
| pulse_gain, reset_overlap_ps | 1.3412, 270.3 | 1.3412, 272.0 | 1.3412, 270.1 | | 1.3746, 341.4 | 1.2298, 221.4 | 1.2298, 220.4 |

Codes, counts, pump current, filter and device count are equal in every run at a
corner (band 13, 15 and 9, trim 2, icp 14.872, 11.662 and 18.993 uA, 1087 devices).

## Settling

A window is settled when its 20 detector-input offsets move less than 10 ps and their fitted
drift is under SETTLED_DRIFT (2 ps). The times are the ends of the windows, from offsets.csv.

| Run | First settled window | Last unsettled window before the step | Settled means before the step |
|---|---|---|---|
| base-tt, 30 mV | 1.559 us | 2.209 us, unsettled from 1.949 us | -34.1 to -44.4 ps |
| base-ff_cold, 30 mV | 1.549 us | 2.409 us, unsettled from 2.169 us | -18.1 to -25.1 ps |
| tt, 10 mV (ngspice alone, new1-tt, step19-tt) | 1.239 us | 1.829 us, unsettled again from about 1.58 us | -34.4, then -44.9 ps |
| ss_hot, 10 mV (new1-ss_hot) | 0.880 us | 1.310 us | -32.0 to -42.8 ps |
| ff_cold, 10 mV (ngspice alone, and new1-ff_cold) | 1.319 to 1.369 us | unsettled again from 1.789 us, the end of the 1.8 us run | -22.0 to -24.4 ps |

After the 100 ps step the last unsettled window ends 1.05 us after the step at ff_cold and 1.19 us
at tt, where the loop again moves to its other offset. AFTER_STEP = 1.2 us is the least tail that
leaves a settled end at ff_cold. The main deck itself steps at ff_cold 0.09 us after its last
unsettled window.

The 10 mV preset removes the large-signal part of the acquisition (with the 30 mV preset at ff_cold vctrl
fell to 8 mV below its lock point and the offset swung to -1.4 ns) and saves 0.2 to 0.3 us,
but the loop still takes until 1.24 us at tt and 1.32 to 1.37 us at ff_cold to settle to 2 ps. The loop
model (`model.loop.Loop` on each corner's parameter file, driven by a throwaway script that is not
kept) needs 0.4 to 2.2 us to settle to 2 ps from a 0.2 to 1 ns phase error with presets from -10 to
30 mV, and never less than 0.86 us at ff_cold, because the filter zero at 0.5 MHz leaves a slow
tail. A deck of 2.0 us leaves no room for both settlings.

## Hunting at tt

At tt the loop holds an offset near -34.4 ps for 0.3 to 0.35 us while vctrl rises by about
0.08 mV, then moves to about -44 ps within 0.1 us and holds that while vctrl falls. It did so in
every tt run long enough to show it: before the step at 1.93 us (30 mV preset) and 1.58 us (10 mV preset), and after
the step. The up and dn pulses of base-tt were 272 and 304 ps wide on the first offset and 270
and 312 ps on the second, so the detector follows the offset, while vctrl moves by under 0.2 mV, so the
pump's net charge stays near zero across that band. The pump's pulse sweep steps by 25 ps and does not resolve it. At ss_hot
(new1-ss_hot) the offset creeps by 1.3 to 1.8 ps in each 20 cycles, just inside SETTLED_DRIFT, from
-41.5 to -42.3 ps before the step and from -41.8 to -44.9 ps in the last 0.4 us. At ff_cold the
settled offset lies between -18 and -25 ps.

The step response at tt depends on the edge of the band it leaves from. From -34.4 ps (new1-tt)
the transistor offset lagged the model by 17 to 22 ps from 50 to 150 ns after the step, and model
agreement read 22.05%. From -44.9 ps (step19-tt) it read 15.60%, and from -43.8 ps (main) 15.71%.
The static phase error also follows the offset that each window lands on (39.9 to 44.8 ps at
tt, 18.3 to 24.0 ps at ff_cold).

## The band and the time step

The tt deck with the 10 mV preset was run twice more with ngspice alone to 1.8 us, as a check of
the simulation and not as a bench: once with a largest step of 12.5 ps in place of 25 ps (647 s),
and once with `reltol=1e-4` added to `.options klu` (1014 s). The bench's own step and tolerances are
unchanged.

| Deck | vctrl at lock | Last unsettled window | Offset when settled |
|---|---|---|---|
| 25 ps, default reltol | 0.8092 V | 1.229 us, then 1.58 to 1.829 us | -34.4 ps, then -44 ps |
| 12.5 ps | 0.8050 V | 1.419 us | -39.0 ps at 1.53 us to -39.9 ps at 1.78 us, no jump |
| 12.5 ps, rerun to 2.5 us (847 s) | 0.8050 V | 1.419 us | -39.0 ps at 1.53 us to -40.6 ps from 2.3 us, drift under 0.3 ps from 1.9 us, no jump |
| 25 ps, reltol 1e-4 | 0.8076 V | 1.509 us | -37.2 ps at 1.43 us to -39.3 ps at 1.78 us, no jump |

The ring's lock point moves by 4.2 mV when the largest step is halved, so its frequency at a given
vctrl is not converged at 25 ps (50 steps a cycle at 800 MHz, the least that this project takes
for a frequency). None of these runs shows a jump. Each settles to one offset near -39 to -41 ps, between
the two edges of the band. The 12.5 ps deck rerun to 2.5 us held one offset for 1.08 us, three
times as long as the 25 ps runs held their first offset before the jump (0.34 us), with its drift
falling below 0.3 ps. The band is therefore most likely a product of the 25 ps step, not of the
detector and pump. The bench's step was not changed here, since the figures and the open-loop
runs that place the preset rest on it. The open-loop runs that place the preset use the same
25 ps step, so the bench is consistent with itself.

## Not taken

| Change | Result |
|---|---|
| preset 10 mV, step at 1.5 us, 1.2 us after | 18 to 19% less wall time, model agreement at tt 22.05% (missed) |
| preset 10 mV, step at 1.9 us | tt met, with the drift before the step at 1.945 ps against 2 ps; ss_hot and ff_cold not run, and ff_cold was unsettled from about 1.8 us in the ngspice run |
| shorter tail | the end at ff_cold is unsettled before 1.05 us after the step |
| fewer open-loop runs | they take 2.3 to 2.8 minutes together. Skipping the second secant run where the first lands within 0.5 mV would save about 10 s, and every other run feeds the calibration or the model's curve |

The bench target of about 11 minutes at ff_cold is not met. A shorter deck needs a loop that
settles to one offset. At 12.5 ps the tt loop does so from about 1.4 us, but a deck at
that step costs about twice the time points, so it is no shorter than the present one. A step
between the two, checked at every corner for the lock point and the band, is the open choice.
