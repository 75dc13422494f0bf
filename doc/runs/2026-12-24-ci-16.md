# CI run of a88ed05

`.ci/run` on a clean clone of a88ed05 (`git clone /work/main /tmp/ci3`, `HOME=$(mktemp -d) CI=true
bash .ci/run`): the loop bench from the model's quiet start with the taps of the kept band fetched
together, the loop code tests mended, and the sign-off running six benches at a time. It exited
0 after 4094 s (68.2 minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot (3.82 ps), listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF OPEN | spec 32 of 52 items in 2882 s, faults 3 of 4 in 1162 s, every failed item listed |
| pytest | 331 passed in 95 s | beside the sign-off |

Every failed item is listed in `signoff/pending`, and the fault pump_output_narrow is the listed
miss. No listed row passed. Every figure equals the CI run of b955eb6 (`doc/runs/2026-12-24-ci-15.md`)
but for the loop at ff_cold, whose tap runs now start in another order: static phase error
2.863 ps (2.841), model against transistors 4.47% (4.44%).

## Loop rows

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, settled before the step | 1, 1 | 1, 1 | 1, 1 |
| static phase error | 20.322 ps | 52.331 ps | 2.863 ps |
| reference spur | -74.27 dBc | -75.73 dBc | -66.46 dBc |
| power | 7.2941 mW | 5.4974 mW | 9.5862 mW |
| model against transistors | 7.53% | 5.34% | 4.47% |
| loop bench minutes | 19.3 | 16.8 | 21.2 |

The loop bench took 16.8 to 21.2 minutes a corner, against 29.8 to 37.7 with eight runs at a time,
and its limit of 60 is 2.8 times the slowest. The loops started 3.4 minutes into the stage, once
the first bands runs had ended, since the bands rows come first.

## Other rows

The project's own rows and the rows that failed, with their figures in this run:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_hold | 2.27% | 1.64% | -6.13% |
| loop_bandwidth_drift | 1.574 to 6.292 MHz | 1.784 to 4.325 MHz | 4.61 to 10.446 MHz |
| phase_margin_drift | 48.39 to 56.37 deg | 50.97 to 56.55 deg | 39 to 53.88 deg |
| vmon_no_trip | 148.08 mV | 85.14 mV | no value |
| loop_bandwidth_to_trip | 1.572 to 6.294 MHz | 1.588 to 5.207 MHz | no value |
| phase_margin_to_trip | 48.38 deg | 48.24 deg | no value |
| pump_zero_offset, worst of -40 and 105 C | 24.68 ps | 181.51 ps (-40 C) | 12.55 ps |
| bank_drift | 0.0002% | 0.0002% | 0.0015% |
| preset_settle | 337.5 ns | 430.0 ns | 258.3 ns |
| vmon_low_inside, vmon_high_inside | 17.69, 15.54 mV | 15.51, 14.80 mV | 21.24, 16.31 mV |
| setup_slack, hold_slack, flow_violations | 0.1872 ns, 0.0867 ns, 0 | | |
| logic_bench, logic_reset | 0, 0 (36 cases) | | |

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, and its start
after the first run of its stage.

| Bench | Start | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bands | 0.0 min | 3.7 (105 C), 3.5 (-40 C) | 4.2 (-40 C), 4.0 (105 C) | 3.4 (-40 C), 3.3 (105 C) |
| loop | 3.4 min | 19.4 | 16.8 | 21.2 |
| phases | 16.9 min | 2.1 | 2.0 | 3.0 |
| blocks | 19.0 min | 10.0 | 10.8 | 11.8 |
| logic | 21.9 min | 9.2 |  |  |
| flow | 22.8 min | 17.4 |  |  |
| bandhold | 24.7 min | 7.7 | 8.0 | 7.1 |
| drift | 31.1 min | 11.2 (-40 C), 9.7 (105 C) | 9.5 (-40 C), 8.2 (105 C) | 9.7 (-40 C), 7.4 (105 C) |
| pump | 42.0 min | 2.3 (-40 C), 2.3 (105 C) | 2.3 (-40 C), 2.1 (105 C) | 1.9 (-40 C), 2.0 (105 C) |
| vmon | 45.2 min | 0.2 (-40 C), 0.2 (105 C) | 0.4 (-40 C), 0.3 (105 C) | 0.2 (-40 C), 0.2 (105 C) |
| latch | 47.5 min | 0.2 (-40 C), 0.2 (105 C) | 0.2 (-40 C), 0.2 (105 C) | 0.2 (-40 C), 0.2 (105 C) |
| preset | 47.8 min | 0.1 (-40 C), 0.0 (105 C) | 0.0 (-40 C), 0.0 (105 C) | 0.1 (-40 C), 0.0 (105 C) |

The fault stage ran band_search_inverted (logic) 4.4 at tt; band_bank_swap (bands) 3.1 at tt -40 C, 5.5 at tt 105 C, 5.1 at ss_hot -40 C, 5.4 at ss_hot 105 C, 4.6 at ff_cold -40 C, 3.7 at ff_cold 105 C; pump_output_narrow (blocks) 6.8 at tt, 13.0 at ss_hot, 12.4 at ff_cold; filter_r1_short (blocks) 12.9 at ss_hot, 6.9 at tt, 12.2 at ff_cold (minutes).

