# CI run of b955eb6

`.ci/run` on a clean clone of b955eb6, with the loop bench's run ending 0.7 us after the step, the
taps of the searched band run four at a time, and the flow's equivalence guard at 30 minutes. It
exited 2 after 4576 s (76.3 minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot (3.82 ps), listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF OPEN | spec 32 of 52 items in 3096 s, faults 3 of 4, every failed item listed |
| pytest | 3 failed, 326 passed | in 97 s, beside the sign-off |

## What failed

Three tests of `tests/test_loop_codes.py` stopped with "SIGNOFF_CORNER is not set": their fake
oscillator replaces the open-loop runs' frequencies, but the bench's new prefetch of the searched
band's taps ran real simulations past it. The fake now takes the prefetch, and two tests were
added, one that the kept band's taps are fetched and one that prefetched runs are recorded in the
order given. The unit tests had been run before the prefetch was added and not after it.

The loop bench at ff_cold prefetched the taps of band 9, which the search reached, while band 10
above it was kept, so four runs were wasted and its bracket ran after them. The prefetch now takes
the kept band.

## Figures

Every row equals the CI run of 733ad87 (`doc/runs/2026-12-24-ci-14.md`) but for the loop rows at tt
and ss_hot, whose open-loop runs now start from the taps in another order, and the flow, which gave
0.1872 ns of setup slack, 0.0867 ns of hold slack and no violation.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static phase error | 20.322 ps | 52.331 ps | 2.841 ps |
| reference spur | -74.27 dBc | -75.73 dBc | -66.46 dBc |
| model against transistors | 7.53% | 5.34% | 4.44% |
| loop bench minutes | 34.2 | 29.8 | 37.7 |

## Bench times

Wall time of each run, from its folder's first to last file, and its start after the first run of
its stage. The load was 13 to 17 while the loop, blocks, flow and drift runs were under way.

| Bench | Start | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bands | 0.0 min | 4.9 (-40 C), 5.0 (105 C) | 5.7 (-40 C), 5.6 (105 C) | 4.4 (105 C), 4.5 (-40 C) |
| loop | 0.0 min | 34.2 | 29.8 | 37.7 |
| phases | 15.1 min | 2.9 | 3.2 | 3.5 |
| blocks | 15.9 min | 12.8 | 12.4 | 16.1 |
| logic | 18.4 min | 11.1 |  |  |
| flow | 18.8 min | 21.3 |  |  |
| bandhold | 28.5 min | 10.1 | 12.0 | 10.5 |
| drift | 29.8 min | 15.4 (-40 C), 12.8 (105 C) | 12.8 (-40 C), 10.3 (105 C) | 11.6 (-40 C), 10.0 (105 C) |
| pump | 40.7 min | 3.7 (-40 C), 3.8 (105 C) | 3.3 (-40 C), 2.9 (105 C) | 2.6 (-40 C), 2.4 (105 C) |
| vmon | 47.0 min | 0.4 (-40 C), 0.3 (105 C) | 0.3 (-40 C), 0.3 (105 C) | 0.3 (-40 C), 0.3 (105 C) |
| latch | 49.5 min | 0.3 (-40 C), 0.3 (105 C) | 0.4 (-40 C), 0.2 (105 C) | 0.3 (-40 C), 0.2 (105 C) |
| preset | 49.8 min | 0.1 (-40 C), 0.1 (105 C) | 0.0 (-40 C), 0.0 (105 C) | 0.0 (-40 C), 0.0 (105 C) |

The fault stage took band_search_inverted (logic): 9.0 at tt; band_bank_swap (bands): 7.1 at tt -40 C, 6.5 at tt 105 C, 6.3 at ss_hot -40 C, 6.2 at ss_hot 105 C, 4.5 at ff_cold -40 C, 4.2 at ff_cold 105 C; pump_output_narrow (blocks): 15.4 at tt, 15.5 at ss_hot, 8.3 at ff_cold; filter_r1_short (blocks): 15.3 at ss_hot, 15.5 at tt, 8.4 at ff_cold (minutes).
