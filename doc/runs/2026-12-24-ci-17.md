# CI run of 2e7cd62

`.ci/run` on a clean clone of 2e7cd62 (`git clone /work/main /work/clean-ci`, `HOME=$(mktemp -d)
CI=true bash .ci/run`): the sign-off starts the drift runs before the band-hold runs and the two
faults on the blocks bench first, with six runs at a time as before. It exited 0 after 3235 s (53.9
minutes), against 68.2 for a88ed05 (`doc/runs/2026-12-24-ci-16.md`).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot (3.82 ps), listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF OPEN | spec 32 of 52 items in 2416 s, faults 3 of 4 in 783 s, every failed item listed |
| pytest | 331 passed in 73 s | beside the sign-off |

Every failed item is listed in `signoff/pending`, and the fault pump_output_narrow is the listed
miss. No listed row passed. The detector, pump, ring and phase buffers ran as their extracted layouts and the
other blocks as schematics; the model rows come from the loop model on the blocks bench's parameters
at each corner. Every figure of `build/signoff/pll/spec/values.csv` and of the loop and
band-hold logs equals the CI run of a88ed05: the loop rows (static phase error 20.322, 52.331 and
2.863 ps, spur -74.27, -75.73 and -66.46 dBc, model against transistors 7.53, 5.34 and 4.47%,
power 7.2941 mW at tt), band_hold (2.27, 1.64 and -6.13%), the drift and to-trip rows, the pump
offset, bank drift, preset, monitor, flow and logic figures.

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, and the start and
end of the bench's runs after the first run of the stage.

| Bench | Start | End | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands | 0.0 min | 3.1 min | 2.6 (-40 C), 2.6 (105 C) | 3.1 (-40 C), 3.1 (105 C) | 2.5 (-40 C), 2.5 (105 C) |
| loop | 2.5 min | 18.5 min | 14.6 | 14.1 | 16.0 |
| phases | 2.6 min | 20.0 min | 2.4, 20 samples 2.0 to 2.9 | 2.1 | 2.9 |
| blocks | 18.4 min | 28.3 min | 9.0 | 9.0 | 9.4 |
| logic | 19.0 min | 25.1 min | 6.1 | | |
| flow | 19.1 min | 35.7 min | 16.6 | | |
| drift | 20.0 min | 37.6 min | 9.8 (-40 C), 7.3 (105 C) | 6.9 (-40 C), 6.6 (105 C) | 9.4 (-40 C), 7.5 (105 C) |
| bandhold | 32.4 min | 39.1 min | 5.2 | 5.0 | 4.5 |
| pump | 35.7 min | 39.9 min | 2.1 (-40 C), 1.3 (105 C) | 1.2 (-40 C), 1.3 (105 C) | 1.2 (-40 C), 1.4 (105 C) |
| vmon | 38.8 min | 40.1 min | 0.2 each, 20 samples 0.2 | 0.2 each | 0.2 each |
| latch | 39.9 min | 40.2 min | 0.1 to 0.2 | 0.1 | 0.1 to 0.2 |
| preset | 40.1 min | 40.2 min | 0.0 | 0.0 | 0.0 |

The spec stage took 40.2 minutes from its first file to its last (48.0 before). The drift runs now
start at 20.0 minutes, beside the blocks, logic and flow runs, and end at 37.6, where they ended at
42 before, so the short pump, monitor, latch and preset runs no longer trail them. The loop bench
took 14.1 to 16.0 minutes a corner, and its limit of 60 is 3.75 times the slowest. The one-minute load average,
read with `uptime` during the run, was 6.2 eleven minutes in, while the three loops ran their closed-loop
transients on one thread each beside the phases samples, so about two cores were idle then; it was
12.9 and 11.0 at 23 and 33 minutes, with the blocks, drift and flow runs under way.

The fault stage took 13.0 minutes (19.4 before): pump_output_narrow (blocks) 4.7 at tt, 8.9 at
ss_hot, 8.2 at ff_cold; filter_r1_short (blocks) 4.7 at tt, 8.9 at ss_hot, 8.3 at ff_cold, the
ff_cold runs of both starting at 4.8; band_bank_swap (bands) 3.5 at tt -40 C, 1.8 at tt 105 C, 3.6
at ss_hot -40 C, 3.7 at ss_hot 105 C, 3.2 at ff_cold -40 C, 2.6 at ff_cold 105 C;
band_search_inverted (logic) 2.2 at tt (minutes).

CI is still over the 45 minutes asked and the 30 that the specification aims at. The processor time
of each bench at tt (`doc/runs/2026-12-24-bench-cpu.md`), taken for every corner, puts the pll
configuration at about 424 processor-minutes, 39 minutes of eight busy cores for the spec stage and
14 for the faults. This run's 40.2 and 13.0 minutes are that close, so the stages kept the cores
nearly full, and a shorter CI needs less simulation. The item stays listed as `ci_time`.

## Second run, e841e52

A clean clone of e841e52, whose only change to 2e7cd62's sources is a comment in
`signoff/pll.toml`, ran `.ci/run` the same way (`rm -rf ../clean-ci && git clone . ../clean-ci`).
It exited 0 after 3383 s (56.4 minutes): spec stage 2474 s, faults 876 s, pytest 331 passed, the
same verdicts, and the same loop, band-hold and pump offset figures as above. The two runs of the
same sources differ by 2.5 minutes.
