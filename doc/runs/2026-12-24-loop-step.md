# Loop bench at 12.5 ps

The closed loop at ff_cold did not settle before the reference step, so model_agreement went
unmeasured there. This record finds the cause in the bench's 25 ps step and in the model's step
response, and measures the bench with every run at 12.5 ps. All runs are on the drawn detector,
pump, ring and three-stage phase buffers (main before the two-stage buffer), K0 = 90, the other
blocks schematics. The calibration codes are those the bench chose, band 13 trim 2 at tt, band 15
trim 2 at ss_hot and band 9 trim 4 at ff_cold, and they are the same with the gain counted on
either rule.

## Runs

Each run is `signoff sim -j 1 signoff/pll.toml loop --corner C --out build/signoff/NAME` after
`make layout`, three or four beside each other and beside other work (load 4 to 13).

| Name | Step | Reference step at | Corner |
|---|---|---|---|
| loop-ff-mid | 25 ps, every run | 2.5 us | ff_cold |
| step125 | the closed-loop deck of loop-ff-mid with a 12.5 ps step, 2.0 us long, run with ngspice alone | none | ff_cold |
| loop125 | 25 ps open loop, 12.5 ps closed loop | 2.0 us | tt, ff_cold |
| loopall | 12.5 ps, every run | 2.0 us | tt, ss_hot, ff_cold |
| loop24 | 12.5 ps, every run | 2.4 us | ss_hot |

## Figures

| Figure | ff_cold, loop-ff-mid | ff_cold, loopall | tt, loop125 | tt, loopall | ss_hot, loopall | ss_hot, loop24 |
|---|---|---|---|---|---|---|
| locked, settled before the step | 1, 0 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| drift before the step (ps) | 5.165 | -0.006 | 0.019 | 0.019 | 1.916 | 0.589 |
| static phase error (ps) | 3.595 | 3.409 | 41.267 | 41.268 | 55.706 | 53.001 |
| reference spur (dBc) | -69.32 | -69.32 | -69.70 | -69.70 | -72.06 | -72.04 |
| power (mW) | 10.095 | 10.049 | 6.794 | 6.794 | 5.080 | 5.080 |
| vctrl at lock (V) | 0.8624 | 0.8543 | 0.7732 | 0.7732 | 0.7408 | 0.7408 |
| preset offset (mV) | 29.6 | 29.0 | 31.3 | 29.0 | 28.8 | 28.8 |
| model against transistors | not run | not run, then 5.16% | 11.43% | 11.81% | 13.64% | 12.42% |
| bench minutes | 25.05 | 41.22 | 26.74 | 37.72 | 35.59 | 38.82 |

At 25 ps the ff_cold offset rose from -4 to +9 ps and fell back between 1.4 and 2.3 us with
vctrl within 0.7 mV. The step125 deck of the same loop settled smoothly to 3.41 ps from about
1.5 us and held it to 2.0 us within 0.01 ps, 8 mV lower on vctrl.

In loopall at ff_cold the transistor loop settled, and the model's own settled start then gave a
NaN for its last cycle, since the divider lags the reference there (doc/failures/model-lagging-divider.md).
The bench's runs of that folder, replayed through the bench with the model fixed and no new
simulation, give 5.16%.

ss_hot settles slowest: its offset drifted 1.9 ps in the 20 cycles before a step at 2.0 us,
against the bench's 2 ps, and 0.6 ps before 2.4 us. The bench now steps at 2.4 us, which makes
it about 0.4 us of closed loop longer than loopall.

## Time

The closed-loop deck at 12.5 ps cost about 9 minutes for each simulated microsecond on one
thread beside other runs (step125), against about 6 at 25 ps (loop-ff-mid), because the ring's own edges already hold the
step near 12.5 ps for much of each cycle. The bench at 12.5 ps took 36 to 41 minutes a corner
beside three other runs and the helpers' work.
