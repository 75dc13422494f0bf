# CI run of 1090b7d

`.ci/run` in a fresh clone of 1090b7d beside ../shared, with an empty HOME and CI=true, on an otherwise idle machine, took about 66 minutes and exited with 0.

| Step | Result |
|---|---|
| pytest | 227 passed |
| signoff/cp.toml | SIGNOFF PASS: DRC, LVS, pex, current_mismatch 5.35 / 5.02 / 5.67%, the fault pump_output_narrow caught by LVS |
| signoff/pfd.toml | SIGNOFF PASS: DRC, LVS, pex, reset_overlap 245 / 310 / 197 ps, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 24 of 25 items passed in 2268 s; band_hold (-1.39% at ff_cold) stands in signoff/pending |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 1366 s: band_search_inverted, band_bank_swap and filter_r1_short caught, pump_output_narrow not caught and listed |

Every row of the specification printed a figure. The figures equal those of the datasheet's tables to the digits shown there: for example static phase error 32.763 / 59.335 / 3.268 ps, model agreement 15.52 / 12.22 / 4.9%, bandwidth 2.162 to 4.259 MHz, phase margin at least 56.68 degrees, relock at most 2.54 us, estimated random jitter 3.067 / 3.825 / 2.947 ps, setup slack 0.3754 ns, hold slack 0.0984 ns and no flow violation. The flow bench ran with eight threads here and gave the figures of its two-thread run.
