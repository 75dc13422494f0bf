# CI run of ae846af

`.ci/run` in a fresh clone of ae846af beside ../shared, with an empty HOME and CI=true, on an
otherwise idle machine, took 2537 s (42.3 minutes) and exited with 0. The run of 73f3776 took
55.0 minutes (record "CI run of 73f3776").

| Step | Result |
|---|---|
| pytest, beside the sign-off | 309 passed in 94 s |
| signoff/cp.toml | SIGNOFF PASS, the fault pump_output_narrow caught by LVS |
| signoff/pfd.toml | SIGNOFF PASS, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 32 of 52 items passed in 1800 s; every failed item stands in `signoff/pending` |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 719 s: band_search_inverted, band_bank_swap and filter_r1_short caught, pump_output_narrow not caught and listed |

The failed items are the same 20 as in the run of 73f3776: the 13 rows of the read-strobe delay
line, pump_zero_offset, band_hold, loop_bandwidth_drift, phase_margin_drift, vmon_no_trip,
loop_bandwidth_to_trip and phase_margin_to_trip. Every figure of the spec stage equals that run's,
except the worst of the 20 phase-spacing samples, 7.272 ps against 7.273 ps.

## What changed since the run of 73f3776

| Change | Record |
|---|---|
| blocks: one pool of three runs from the start, divider fmax in a coarse and a fine round, noise tables read in one pass | Run time of the blocks bench |
| phases, drift, bands: band search from a predicted bracket, shorter short runs, spacing over one divider period, inner bands only as long as they need | Run time of the ring benches |
| bandhold: monitor trips from the vmon bench's own function at each end, no runs for codes that lose their rate, the runs of a code asked together | Run time of the loop and bandhold benches |
| signoff/pll.toml: bandhold, drift and pump rows ahead of vmon, latch and preset, since runs start in the order of the rows | |
| make test: pytest beside the sign-off | |

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, with the other
runs beside it.

| Bench | tt | ss_hot | ff_cold | run of 73f3776 |
|---|---|---|---|---|
| loop (loop_run_minutes) | 22.6 min | 18.3 min | 27.4 min | 16.9, 14.7, 21.6 min |
| blocks | 7.4 min | 6.9 min | 8.1 min | 11.1, 10.8, 12.6 min |
| bandhold | 8.3 min | 9.4 min | 9.6 min | 6.5, 7.0, 7.6 min |
| drift, -40 and 105 C | 6.9 and 6.4 min | 5.9 and 5.5 min | 5.6 and 4.7 min | 6.3 to 7.1 min |
| pump, -40 and 105 C | 2.3 and 2.1 min | 1.9 and 1.8 min | 1.9 and 1.8 min | 1.9 to 2.8 min |
| bands, -40 and 105 C | 2.2 and 2.1 min | 2.3 and 2.4 min | 2.1 and 2.0 min | 2.4 to 3.4 min |
| phases | 2.1 min, 20 samples of 1.3 to 2.0 min | 2.1 min | 2.4 min | 2.4 to 3.0 min |
| vmon, latch, preset | under 0.3 min each | | | |
| logic, flow (one run each) | 6.6 min, 9.9 min | | | 4.1, 9.9 min |

In the fault stage, blocks took 7.8 to 7.9 minutes at tt and ss_hot with both faults' runs side by
side and 4.1 minutes at ff_cold, bands 2.0 to 3.3 minutes and logic 5.6 minutes.

The spec stage ends with the loop at ff_cold (0 to 29.4 minutes of the stage's 30.0). Alone, that
run takes about 18 minutes. The benches that now run three decks at once (blocks, bandhold)
share the eight cores with eight jobs, so the single-threaded loop runs slower than before and
sets the stage's length. The whole run is still 12 minutes above the specification's aim of 30.
