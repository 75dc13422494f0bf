# CI run of 733ad87

`.ci/run` on a clean clone of 733ad87 (`git clone /work/main /tmp/ci`, `HOME=$(mktemp -d) CI=true
bash .ci/run`), the first with the loop bench started from the model's quiet start, the logic that
searches only on a write, and the buffer deck on the drawn ring. It exited 2 after 4017 s (67.0
minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot (3.82 ps), listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF FAIL | spec ERROR, 29 of 52 items in 2670 s; faults OPEN, 3 of 4 in 1299 s |
| pytest | 329 passed | in 117 s, beside the sign-off |

## What failed

The `flow` bench routed `pll_ctrl` in 12 minutes, and its equivalence check then passed the 5
minutes that `bench/flow.py` allowed it, beside the loop, blocks, drift and bandhold runs, so
setup_slack, hold_slack and flow_violations gave no value (`doc/failures/flow-equivalence-time-out.md`).
The guard is now 30 minutes. Every other failed item is listed in `signoff/pending`, and the
fault pump_output_narrow is the listed miss. No listed row passed.

## Loop rows

The figures equal those of the single runs of `doc/runs/2026-12-24-loop-quiet-start.md` to the
digit, and the loop settled before the step at every corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static phase error | 20.283 ps | 52.393 ps | 2.841 ps |
| reference spur | -74.27 dBc | -75.72 dBc | -66.46 dBc |
| power | 7.2941 mW | 5.4974 mW | 9.5862 mW |
| model against transistors | 7.59% | 5.38% | 4.44% |
| loop bench minutes | 30.8 | 31.1 | 31.5 |

The loop bench took 30.8 to 31.5 minutes a corner, about twice its time beside fewer runs, with 7.0
minutes before the closed loop at tt (eight open-loop runs of 33 to 40 s, the secant runs, and 0.8
minutes waiting for the pump's pulse transfer). The logic bench ran 36 cases with no failure and no
unknown output after reset.

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, and its start
after the first run of its stage. The load was 13 to 16 while the loop, blocks and drift runs were
under way.

| Bench | Start | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bands | 0.0 min | 3.9 (-40 C), 3.9 (105 C) | 4.6 (-40 C), 4.5 (105 C) | 3.5 (105 C), 3.7 (-40 C) |
| loop | 0.0 min | 30.8 | 31.1 | 31.5 |
| phases | 13.0 min | 3.1 | 3.3 | 3.9 |
| blocks | 13.9 min | 11.4 | 11.1 | 12.6 |
| logic | 16.6 min | 9.5 |  |  |
| flow | 17.4 min | 16.6 |  |  |
| bandhold | 25.1 min | 7.4 | 9.2 | 8.3 |
| drift | 28.7 min | 11.4 (-40 C), 10.1 (105 C) | 10.2 (-40 C), 9.4 (105 C) | 10.4 (-40 C), 8.7 (105 C) |
| pump | 34.5 min | 3.2 (-40 C), 3.0 (105 C) | 2.6 (-40 C), 2.7 (105 C) | 2.3 (-40 C), 2.3 (105 C) |
| vmon | 40.6 min | 0.3 (-40 C), 0.3 (105 C) | 0.3 (-40 C), 0.4 (105 C) | 0.3 (-40 C), 0.3 (105 C) |
| latch | 42.8 min | 0.2 (-40 C), 0.3 (105 C) | 0.2 (-40 C), 0.2 (105 C) | 0.2 (-40 C), 0.2 (105 C) |
| preset | 43.0 min | 0.0 (-40 C), 0.0 (105 C) | 0.0 (-40 C), 0.0 (105 C) | 0.0 (-40 C), 0.0 (105 C) |

The 20 mismatch samples of the phases bench took 1.9 to 3.9 minutes each. The fault stage ran the
blocks bench six times (14.4 to 14.6 minutes at tt and ss_hot, 7.1 at ff_cold, which waited 14.5
minutes for a free slot), the bands bench six times (3.4 to 6.6 minutes) and the logic bench once
(8.3 minutes).
