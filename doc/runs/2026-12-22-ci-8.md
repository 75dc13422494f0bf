# CI run of 2bf4a3f

`.ci/run` in a fresh clone of 2bf4a3f beside ../shared, with an empty HOME and CI=true, on an
otherwise idle machine, took 3706 s (61.8 minutes) and exited with 0.

| Step | Result |
|---|---|
| pytest | 268 passed |
| signoff/cp.toml | SIGNOFF PASS, the fault pump_output_narrow caught by LVS |
| signoff/pfd.toml | SIGNOFF PASS, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 25 of 29 items passed in 2457 s; pump_zero_offset, band_hold, loop_bandwidth_drift and phase_margin_drift failed, each listed in `signoff/pending` |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 1170 s: band_search_inverted, band_bank_swap and filter_r1_short caught, pump_output_narrow not caught and listed |

The figures equal those of the record "Loop rows on the stored codes, K0 = 66" to the digits shown
there: static phase error 43.675, 45.859 and 18.268 ps, model agreement 16.0, 13.41 and 8.6%,
bandwidth 2.085 to 4.349 MHz over every stored code, phase margin at least 52.84 degrees, relock
at most 2.52 us, estimated random jitter 3.553, 4.627 and 3.016 ps, setup slack 0.3143 ns, hold slack
0.1821 ns, and the unmet rows 211.61 ps, -1.39%, 1.156 to 6.896 MHz and 45.11 degrees. The
oscillator, phase, latch, drift and preset figures equal those of the CI run of 1090b7d (phase
spacing 7.275 ps over 20 samples, top band 854.1 MHz, bottom band 436.24 MHz, overlap 35.64%).

## Bench times

Wall time of each run inside the sign-off, from its folder's start and end, with the other benches
beside it on eight cores.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (loop_run_minutes as printed) | 17.1 min | 14.9 min | 20.8 min |
| blocks | 15.3 min | 14.5 min | 16.5 min |
| bandhold | 5.0 min | 5.3 min | 5.2 min |
| pump, -40 and 105 C | 3.1 and 2.5 min | 2.6 and 3.2 min | 3.4 and 3.2 min |
| drift, -40 and 105 C | 7.7 and 7.7 min | 8.3 and 8.2 min | 8.6 and 6.8 min |
| bands, -40 and 105 C | 2.3 and 2.2 min | 3.5 and 3.2 min | 2.5 and 2.4 min |
| phases | 3.6 min, 20 samples of 4.0 to 4.6 min | 3.8 min | 4.7 min |
| latch, preset | under 20 s each | | |
| logic, flow (one run each) | 4.1 min, 7.3 min | | |
