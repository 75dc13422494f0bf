# CI run of 73f3776

`.ci/run` in a fresh clone of 73f3776 beside ../shared, with an empty HOME and CI=true, on an
otherwise idle machine, took 3299 s (55.0 minutes) and exited with 0.

| Step | Result |
|---|---|
| pytest | 288 passed |
| signoff/cp.toml | SIGNOFF PASS, the fault pump_output_narrow caught by LVS |
| signoff/pfd.toml | SIGNOFF PASS, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 32 of 52 items passed in 2164 s; every failed item stands in `signoff/pending` |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 1059 s: band_search_inverted, band_bank_swap and filter_r1_short caught, pump_output_narrow not caught and listed |

The 20 failed items of the spec stage are the 13 rows of the read-strobe delay line, which is not
built, pump_zero_offset (211.61 ps at ss and -40 C), band_hold (-1.39% at ff_cold),
loop_bandwidth_drift (1.156 to 6.896 MHz), phase_margin_drift (45.11 deg), and the three rows at
the drift monitor's trips: loop_bandwidth_to_trip and phase_margin_to_trip, missed at tt and
ss_hot, and vmon_no_trip, met at tt and ss_hot, each not measured at ff_cold, where 8 stored codes
lose their rate at 105 C.

## Figures

| Row | Worst | Values |
|---|---|---|
| lock on transistors | 1 | tt, ss_hot, ff_cold |
| static phase error | 45.855 ps at ss_hot | 43.803, 45.855, 18.283 ps |
| reference spur | -66.64 dBc at ff_cold | -70.80, -74.91, -66.64 dBc |
| power at tt, drift monitor included | 3.6726 mW | |
| model against transistors | 15.71% at tt | 15.71, 13.42, 8.57% |
| loop devices | 1087 | the drift monitor in the core |
| phase spacing, 20 samples | 7.273 ps | |
| phase spacing, corners | 0.013 ps at ss_hot | |
| bandwidth, every stored code | 2.085 MHz at ss_hot | 2.085 to 4.349 MHz |
| phase margin, every stored code | 52.84 deg at ff_cold | 52.84 to 56.6 deg |
| jitter estimate | 4.627 ps at ss_hot | 3.553, 4.627, 3.016 ps |
| relock | 2.52 us at ss_hot | 1.45 to 2.52 us |
| logic bench, unknowns after reset | 0, 0 | 32 cases |
| setup and hold slack, violations | 0.2697 ns, 0.214 ns, 0 | |
| band top, bottom, overlap | 854.1 MHz, 436.24 MHz, 35.64% | |
| drift monitor inside the window | 14.8 mV (high) and 15.513 mV (low) at ss_hot, 105 C | |
| drift monitor inside, mean less three sigma of 20 samples | 9.444 mV (high), 10.066 mV (low) | |
| drift monitor kick, current, current with en low | 0.088 mV, 14.69 uA, 196.5 nA | |
| ring start, bank drift, preset settling | 1, 0.0006%, 430 ns | |
| pump settling, cal_fail outcomes | 2 cycles, 0 | |

The transistor loop at tt equals the vmon record's run with the monitor in the core (43.80 ps,
15.71%), and the loop figures at ss_hot and ff_cold differ from the CI run of 2bf4a3f by at most
0.13 ps, 0.14 dB and 0.03 points.

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, with the other
benches beside it on eight cores.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (loop_run_minutes as printed) | 16.9 min | 14.7 min | 21.6 min |
| blocks | 11.1 min | 10.8 min | 12.6 min |
| bandhold | 6.5 min | 7.0 min | 7.6 min |
| pump, -40 and 105 C | 2.0 and 2.1 min | 1.9 and 2.2 min | 2.7 and 2.8 min |
| drift, -40 and 105 C | 6.9 and 6.3 min | 6.4 and 6.3 min | 7.1 and 6.4 min |
| bands, -40 and 105 C | 2.5 and 2.4 min | 3.4 and 3.3 min | 2.6 and 2.4 min |
| phases | 2.5 min, 20 samples of 2.0 to 3.0 min | 2.4 min | 2.8 min |
| vmon, -40 and 105 C | 0.2 to 0.3 min, 20 samples of 0.2 to 0.3 min at 27 C | 0.2 min | 0.2 to 0.3 min |
| latch, preset | under 15 s each | | |
| logic, flow (one run each) | 4.1 min, 9.9 min | | |

The spec stage took 2164 s against 2457 s in the CI run of 2bf4a3f, and the fault stage 1059 s
against 1170 s. The whole run is 55.0 minutes against 61.8, still above the specification's aim of
30 minutes.
