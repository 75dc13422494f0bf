# CI run of 96d4c82

`.ci/run` in a fresh clone of 96d4c82 beside ../shared, with an empty HOME and CI=true, took about 53 minutes and exited with 2.

| Step | Result |
|---|---|
| pytest | 139 passed |
| signoff/cp.toml | SIGNOFF PASS: DRC, LVS, pex, current_mismatch |
| signoff/pfd.toml | SIGNOFF PASS: DRC, LVS, pex, reset_overlap, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 20 of 25 items passed in 2218 s, every failed item listed in signoff/pending; loop runs 15.4, 17.1 and 20.2 min |
| signoff/pll.toml, faults | FAIL, 2 of 3 caught in 835 s: band_search_inverted and band_bank_swap caught, pump_output_narrow not caught |

The pump output fault patches ip/pll_cp.spice, but every bench of the sign-off configuration now simulates the drawn pump extracted from its GDS, so the patch reaches nothing and loop_bandwidth did not move. It stays in as a listed miss, and a fault in the filter's zero resistor (tests/faults/filter_r1_short.patch) was added for the model's bandwidth row in 051f52f. That commit has had no whole CI run.
