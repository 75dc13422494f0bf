# CI run of c909ef3

`.ci/run` on a clean clone of c909ef3 (`git clone /work/main /work/clean-ci`, `HOME=$(mktemp -d)
CI=true bash .ci/run`), started with no other simulation on the machine. Against the CI run of
27813a1 (`doc/runs/2026-12-25-ci-18.md`) only the README, datasheet, design review, a run record
and `signoff/pending` differ; no circuit, bench, logic or limit. It exited 0 after 4490 s
(74.8 minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot, listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF OPEN | spec 34 of 56 items in 3428 s, faults 3 of 4 in 990 s, every failed item listed |
| pytest | 331 passed in 128 s | beside the sign-off |

Every failed item is listed in `signoff/pending`, and the fault pump_output_narrow is the listed
miss. These figures of `build/signoff/pll/report.json`, read against the record of 27813a1 and
the README, are the same as there (the report of 27813a1 itself is not kept): static
phase error 52.331 ps at ss_hot, spur -66.46 dBc at ff_cold, power 7.2941 mW at tt, model against
transistors 7.53% at tt, band_hold -6.13% at ff_cold, loop_bandwidth 2.465 to 4.55 MHz,
phase_margin 50.12 deg at ss_hot, phase_spacing 6.516 ps, vmon_kick 0.0969 mV.

## Bench times

Wall time of each run from its folder's first to last file, and the start and end of the bench's
runs after the first file of the stage (minutes).

| Bench | Start | End | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands | 0.0 | 6.1 | 5.2 (-40 C), 5.5 (105 C) | 5.8 (-40 C), 6.1 (105 C) | 5.0 (-40 C), 4.8 (105 C) |
| loop | 4.9 | 37.3 | 32.4 | 29.1 | 31.3 |
| phases | 5.5 | 35.9 | 3.3, with 20 samples of 3.3 to 4.5 | 2.6 | 3.7 |
| blocks | 32.3 | 44.9 | 9.1 | 9.5 | 10.4 |
| logic | 35.9 | 43.5 | 7.6 | | |
| flow | 36.5 | 51.4 | 14.9 | | |
| drift | 37.3 | 54.3 | 9.8 (-40 C), 7.4 (105 C) | 7.3 (-40 C), 6.9 (105 C) | 9.2 (-40 C), 7.2 (105 C) |
| bandhold | 48.9 | 56.0 | 5.1 | 5.6 | 4.8 |
| pump | 51.4 | 56.7 | 2.3 (-40 C), 1.5 (105 C) | 1.5, 1.5 | 1.5, 1.6 |
| vmon | 55.4 | 56.9 | with 20 samples at tt | | |
| latch, preset | 56.7 | 57.1 | 0.0 to 0.2 | 0.0 to 0.2 | 0.0 to 0.2 |

The spec stage took 57.1 minutes and the fault stage 16.5: band_bank_swap 12.4,
band_search_inverted 3.2, filter_r1_short 16.5 and pump_output_narrow 16.4. The loop bench took
29.1 to 32.4 minutes a corner against its limit of 60.

With the same circuits and benches, bands and loop ran 1.9 to 2.1 times as long as in the run of
27813a1 (loop 15.2 to 15.9 minutes there), blocks, logic, pump and drift 1.0 to 1.4 times, and
phases, flow and bandhold 0.96 to 1.18 times. After CI, the bands bench alone at tt, pinned to two cores
on an otherwise idle machine (`taskset -c 0,1 signoff sim signoff/pll.toml bands --corner tt` in the
same clone, under `/usr/bin/time`), took 4.3 minutes of wall time and 8.5 minutes of processor time
for its two runs, against 2.7 minutes a run inside the whole CI of 27813a1, so that bench ran slower
on this machine in this session. The cause was not looked into further. CI stays over the 45
minutes asked and the 30 that the specification aims at.

## Second run, af4cedc

`.ci/run` again in a fresh clone of af4cedc (the same circuits; the commits after c909ef3 touch
only this record, the README's CI-time sentence, `signoff/pending`'s ci_time reason and one
datasheet sentence), started with no other simulation on the machine: exit 0 after 4944 s
(82.4 minutes). The same verdicts: buf OPEN, cp, pfd, vco PASS, pll OPEN with spec 34 of 56 in
3553 s and faults 3 of 4 in 1339 s, pump_output_narrow the listed miss, pytest 331 passed. The
figures listed above read the same in its report.

| Bench | Start | End | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands | 0.0 | 3.8 | 3.3 (-40 C), 3.1 (105 C) | 3.8, 3.6 | 3.0, 3.1 |
| loop | 3.1 | 26.6 | 22.3 | 20.6 | 23.5 |
| phases | 3.3 | 28.5 | 2.9, with 20 samples of 2.6 to 3.4 | 3.6 | 4.3 |
| blocks | 24.4 | 38.6 | 12.8 | 12.5 | 13.2 |
| logic | 26.6 | 37.1 | 10.4 | | |
| flow | 27.3 | 47.6 | 20.4 | | |
| drift | 28.5 | 54.6 | 13.6 (-40 C), 12.1 (105 C) | 11.3, 9.9 | 15.8, 12.5 |
| bandhold | 47.1 | 57.3 | 8.9 | 9.7 | 8.4 |
| pump | 49.2 | 58.6 | 4.6 (-40 C), 2.6 (105 C) | 2.3, 2.3 | 2.2, 2.3 |
| vmon | 56.7 | 58.9 | with 20 samples at tt | | |
| latch, preset | 58.7 | 59.2 | 0.1 to 0.2 | 0.0 to 0.3 | 0.0 to 0.3 |

The fault stage took 22.3 minutes: band_bank_swap 18.0, band_search_inverted 5.3, filter_r1_short
21.9 and pump_output_narrow 22.3. Here the bands and loop benches ran faster than in the first run
(still 1.2 to 1.5 times as long as in the run of 27813a1), and blocks, logic, flow, drift and
bandhold 1.3 to 1.9 times as long as there, so the machine's speed moved within the session from
bench to bench; the cause was not looked into.
