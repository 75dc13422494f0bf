# CI run of 27813a1

`.ci/run` on a clean clone of 27813a1 (`git clone /work/main /work/clean-ci`, `HOME=$(mktemp -d)
CI=true bash .ci/run`), started with no other simulation on the machine. Against the CI run of
2e7cd62 (`doc/runs/2026-12-24-ci-17.md`) the circuits differ only in the drift monitor's hysteresis
segments, and `signoff/pll.toml` gained the monitor's offset and hysteresis rows. It exited 0 after
3222 s (53.7 minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF OPEN | rise_fall_match missed at ss_hot, listed |
| cp, pfd, vco | SIGNOFF PASS | |
| pll | SIGNOFF OPEN | spec 34 of 56 items in 2378 s, faults 3 of 4 in 804 s, every failed item listed |
| pytest | 331 passed in 70 s | beside the sign-off |

Every failed item is listed in `signoff/pending`, and the fault pump_output_narrow is the listed
miss. The detector, pump, ring and phase buffers ran as their extracted layouts and the other
blocks as schematics. Every figure of `build/signoff/pll/report.json` outside the monitor's rows and
vmon_no_trip equals that of the earlier run: static phase error 52.331 ps at ss_hot, spur -66.46 dBc at ff_cold, power 7.2941 mW
at tt, model against transistors 7.53% at tt, band_hold -6.13% at ff_cold, loop_bandwidth_drift
10.446 MHz, phase_margin_drift 39 deg, pump_zero_offset 181.51 ps, phase_spacing 6.516 ps. The
monitor's new rows gave a hysteresis of 1.129 to 1.557 mV (low) and 1.228 to 1.573 mV (high), met,
and offsets of -5.95 to 9.65 mV (low) and -3.21 to 8.02 mV (high) as mean less and plus three sigma
of 20 samples at tt, missed. The monitor's older rows moved with its hysteresis: vmon_kick read 0.0969 mV against 0.1
(0.088 before), and the nearest trip lay 14.845 mV inside the window at ss_hot, 105 C (14.80 before), and vmon_no_trip gave 148.04 mV at tt and 85.11 mV at ss_hot (148.08 and 85.14
before).

## Bench times

Wall time of each run from its folder's first to last file, and the start and end of the bench's
runs after the first file of the stage (minutes).

| Bench | Start | End | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bands | 0.0 | 3.1 | 2.7 (-40 C), 2.7 (105 C) | 3.1 (-40 C), 2.9 (105 C) | 2.6 (-40 C), 2.5 (105 C) |
| loop | 2.5 | 18.6 | 15.2 | 15.6 | 15.9 |
| phases | 2.7 | 21.6 | 2.8, with 20 samples | 2.7 | 3.4 |
| blocks | 18.6 | 28.1 | 8.1 | 7.8 | 8.7 |
| logic | 20.1 | 25.6 | 5.5 | | |
| flow | 20.5 | 35.9 | 15.5 | | |
| drift | 21.6 | 37.4 | 8.5 (-40 C), 6.7 (105 C) | 6.5 (-40 C), 6.0 (105 C) | 8.9 (-40 C), 7.3 (105 C) |
| bandhold | 32.4 | 38.4 | 5.2 | 5.7 | 5.0 |
| pump | 35.9 | 39.3 | 1.6 (-40 C), 1.3 (105 C) | 1.2, 1.2 | 1.3, 1.2 |
| vmon | 38.3 | 39.5 | with 20 samples at tt | | |
| latch, preset | 39.3 | 39.6 | 0.1 to 0.2 | 0.1 | 0.1 to 0.2 |

The spec stage took 39.6 minutes and the fault stage 13.4: band_bank_swap 9.9,
band_search_inverted 1.9, filter_r1_short and pump_output_narrow 13.4 each. The loop bench took
15.2 to 15.9 minutes a corner against its limit of 60. CI is still over the 45 minutes asked and
the 30 that the specification aims at.
