# CI run of 4354c27

`.ci/run` in a fresh clone of 4354c27 (the drawn ring and three-stage phase buffers in every bench,
K0 = 90), with an empty HOME and CI=true, on an otherwise idle machine. The spec stage of
`signoff/pll.toml` ended in ERROR, because the loop bench at ff_cold had not finished after its
40 minutes, so lock, static_phase_error, ref_spur and model_agreement had no ff_cold figure. Those rows
were then listed in `signoff/pending`, and the row phase_spacing_corners, which this run met, was taken
off it. No CI run was made after that change. Checked against this run's report.json, every failed item of the spec stage now stands in `signoff/pending` and no listed row passed.

| Step | Result |
|---|---|
| signoff/buf.toml | SIGNOFF OPEN, rise_fall_match 8.59 to 24.06 ps (listed), fault caught by LVS |
| signoff/cp.toml, signoff/pfd.toml | SIGNOFF PASS |
| signoff/pll.toml, spec | ERROR, 26 of 52 items passed in 2811 s |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 1277 s: band_bank_swap, band_search_inverted and filter_r1_short caught, pump_output_narrow not caught and listed |
| signoff/vco.toml | SIGNOFF PASS, fault vco_output_via_open caught by LVS |
| pytest | 320 passed in 93 s, beside the sign-off |
| whole run | exit 2 after 4129 s (68.8 minutes); `signoff/pll.toml` ended SIGNOFF FAIL on its spec stage |

## Figures of the spec stage

Extracted detector, pump, ring and phase buffers, schematics of the other blocks; model figures from the
blocks bench's parameters at the same corner.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock on transistors | 1 | 1 | 1 | timed out |
| static phase error | at most 100 ps | 37.116 ps | 50.885 ps | timed out |
| reference spur | at most -32 dBc | -67.51 dBc | -72.38 dBc | timed out |
| power | at most 12 mW at tt | 6.804 mW | 5.092 mW | timed out |
| model against transistors | at most 20% | 17.93% | 5.28% | timed out |
| band 15 at vc_hi, worse of -40 and 105 C | at least 800 MHz | 1087.46 MHz | 868.75 MHz | 1266.1 MHz |
| band 0 at vc_lo, worse of -40 and 105 C | at most 500 MHz | 278.36 MHz | 198.3 MHz | 413.46 MHz |
| least band overlap | at least 10% | 50.44% | 49.97% | 46.75% |
| phase spacing, no mismatch | at most 8 ps | | 3.446 ps | 2.6 ps |
| phase spacing, 20 mismatch samples | at most 8 ps | 15.71 to 40.47 ps (unmet) | | |
| bandwidth, every stored code | 2 to 5 MHz | 2.804 to 5.017 MHz (unmet) | 2.25 to 4.189 MHz | 2.991 to 7.133 MHz (unmet) |
| phase margin, every stored code | at least 50 deg | 51.2 deg | 51.13 deg | 50.5 deg |
| random jitter, 100 kHz to 50 MHz (estimate) | at most 10 ps | 2.973 ps | 3.76 ps | 2.062 ps |
| relock, every pair of stored codes | at most 4 us | 1.99 us | 2.25 us | 1.41 us |
| ring leaves its latched state, -40 and 105 C | 1 | 1 | 1 | 1 |
| preset settling | at most 490 ns | 337.5 ns | 430.0 ns | 258.3 ns |

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, beside the other runs
(load average 12 to 17 on eight cores during the loop runs).

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 38.9 min | 27.3 min | over 40 min, stopped |
| blocks | 10.8 min | 10.5 min | 13.5 min |
| bandhold | 9.5 min | 9.8 min | 10.0 min |
| drift, -40 and 105 C | 13.3 and 13.4 min | 12.1 and 11.1 min | 12.2 and 10.3 min |
| bands, -40 and 105 C | 4.1 and 3.8 min | 4.6 and 4.3 min | 3.8 and 3.7 min |
| pump, -40 and 105 C | 3.3 and 3.1 min | 3.4 and 2.9 min | 3.1 and 2.6 min |
| phases | 3.0 min, 20 samples of 1.8 to 2.9 min | 3.1 min | 3.2 min |
| logic, flow (one run each) | 7.6 min, 10.3 min | | |
| latch, preset, vmon | under 0.5 min each | | |
