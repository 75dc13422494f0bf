# CI run of 16a609d

`.ci/run` on a clean clone of 16a609d (`git clone /work/main`, `HOME=$(mktemp -d) CI=true bash
.ci/run`), with the two-stage phase buffer (5.6/3 um first stage), K0 = 84, the gain counted on the
side of vc_mid where the chosen band locks, and the loop bench at 12.5 ps. The run exited 2 after
4560 s (76.0 minutes).

| Configuration | Verdict | Checks |
|---|---|---|
| buf | SIGNOFF PASS | DRC, LVS, extraction, rise_fall_match, fault caught |
| cp | SIGNOFF PASS | |
| pfd | SIGNOFF PASS | |
| vco | SIGNOFF PASS | |
| pll | SIGNOFF FAIL | spec ERROR, 30 of 52 items in 3406 s; faults FAIL, 2 of 4 in 1103 s |
| pytest | 323 passed | in 111 s, beside the sign-off |

## What failed

- The logic bench had not finished after its 10 minutes beside the loop, blocks and flow runs
  (23 of its 33 cases had run), so logic_bench and logic_reset gave no value, and the fault
  band_search_inverted, which is judged on logic_bench, could catch nothing. The same bench passed all
  33 cases alone on the same logic, parameter files and K0 in 5 minutes
  (`doc/runs/2026-12-24-k0-wide-buffer.md`). Its limit is now 30 minutes. No CI run has been made
  since.
- Every other failed item is listed in `signoff/pending`: the read-strobe delay line rows, band_hold
  at ff_cold (-6.13%), the temperature-drift and trip rows, the pump's zero offset at ss, 1.71 V,
  -40 C (181.51 ps) and the fault pump_output_narrow. No listed row passed.

## Rows met

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock, static phase error | 1, 21.96 ps | 1, 54.96 ps | 1, 3.01 ps |
| reference spur | -74.33 dBc | -76.12 dBc | -66.49 dBc |
| power | 7.29 mW | 5.50 mW | 9.59 mW |
| model against transistors | 7.68% | 4.65% | 4.55% |
| loop bandwidth, every stored code | 3.04 to 4.34 MHz | 2.80 to 4.53 MHz | 2.47 to 4.55 MHz |
| phase margin, every stored code | 53.81 deg | 50.12 deg | 53.28 deg |
| relock | 1.76 us | 2.36 us | 1.33 us |
| random jitter (estimate) | 2.727 ps | 3.058 ps | 2.629 ps |
| band 15 at vc_hi, -40 and 105 C | 1056.37, 1011.80 MHz | 813.10, 832.55 MHz | 1348.38, 1174.39 MHz |
| band 0 at vc_lo, -40 and 105 C | 271.54, 268.05 MHz | 182.94, 193.93 MHz | 401.38, 347.52 MHz |
| phase spacing, no mismatch | 2.376 ps | 3.356 ps | 1.347 ps |
| phase spacing, 20 samples at tt | 2.539 to 6.516 ps | | |
| band hold | 2.27% | 1.64% | -6.13% (missed) |

The loop bench stored band 13 trim 4 at tt, band 15 trim 4 at ss_hot and band 10 trim 3 at
ff_cold, and settled before the reference step at every corner. The flow met timing with 0.2904 ns
of setup and 0.1841 ns of hold slack and no violations.

## Bench times

Wall time of each run inside the sign-off, from its folder's first to last file, beside the other
runs (load 11 to 16 while the loop ran).

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 54.3 min | 54.1 min | 52.2 min |
| blocks | 14.8 min | 14.6 min | 16.2 min |
| bandhold | 8.6 min | 9.9 min | 8.8 min |
| drift, -40 and 105 C | 11.7 and 9.8 min | 9.4 and 8.6 min | 10.7 and 7.4 min |
| bands, -40 and 105 C | 4.8 and 4.8 min | 5.7 and 5.4 min | 4.7 and 4.6 min |
| phases | 3.0 min, 20 samples of 1.8 to 3.9 min | 3.8 min | 4.5 min |
| logic, flow (one run each) | 9.8 min (stopped at 10), 15.1 min | | |
