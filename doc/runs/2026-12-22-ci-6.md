# CI run of 5ab6c90

`.ci/run` in a fresh clone of 5ab6c90 beside ../shared, with an empty HOME and CI=true, took about 53 minutes and exited with 0. Four helpers' runs (one ngspice, one OpenROAD route and short Python runs) shared the machine for most of it.

| Step | Result |
|---|---|
| pytest | 139 passed |
| signoff/cp.toml | SIGNOFF PASS: DRC, LVS, pex, current_mismatch |
| signoff/pfd.toml | SIGNOFF PASS: DRC, LVS, pex, reset_overlap, the layout fault pfd_dnb_via_open caught by LVS |
| signoff/pll.toml, spec | OPEN, 20 of 25 items passed in 2103 s; the five failed items (jitter, setup_slack, hold_slack, flow_violations, band_hold) stand in signoff/pending |
| signoff/pll.toml, faults | OPEN, 3 of 4 caught in 1075 s: band_search_inverted, band_bank_swap and filter_r1_short caught, pump_output_narrow not caught and listed |

The worst and least figures that signoff printed for the passed rows (for example 59.335 and 3.268 ps of static phase error, 2.09 to 4.259 MHz of bandwidth, 7.275 ps of phase spacing over the 20 samples) are those of the extracted-loop record. The pump output patch was then also given to the pump's own configuration, where its LVS catches it (a faults-only run of signoff/cp.toml in a scratch clone: "xpo is pfet_01v8_lvt W=2 L=1 in the schematic and W=8 L=1 in the layout").
