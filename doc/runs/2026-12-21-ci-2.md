# Second whole CI run

Run: `.ci/run` in a fresh clone of commit "Drop an unused constant and a bare f-string, note the
loop preset failure", beside `../shared`, with an empty HOME, on eight cores. It took 30.5 minutes
and ended SIGNOFF OPEN with exit 0: every failed item stands in `signoff/pending`. All figures are
from schematic netlists.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| locked_before_step | 1 | 0 | 1 |
| static_phase_error_ps | 43.4 | 110.3 (limit 100, pending) | 12.3 |
| phase_offset_ps (signed) | -43.4 | -110.4 | -12.3 |
| ref_spur_dbc | -66.6 | -64.7 | -60.6 |
| power_mw | 3.78 | 2.58 | 5.15 |
| band, trim | 12, 6 | 15, 5 | 8, 7 |
| preset_offset_mv | 37.9 | 43.3 | 32.6 |
| loop_devices | 431 | 431 | 431 |
| run time, one thread | 25.8 min | 25.0 min | 21.4 min |

The loop runs were slower than alone (14 to 16 minutes) because the band and block benches ran two
simulations each beside them, so the machine carried more simulations than cores. tt and ss_hot
went over the plan's 25 minutes a run by under a minute, inside the bench's 30-minute limit.

Bands, latch and blocks gave the figures of the first CI run (`doc/runs/2026-12-21-ci-1.md`),
with the detector now measured at ff_cold too: pfd_reset_ps 146.4, pfd_offset_ps -0.48, div_ok 1,
div_fmax_mhz 3800. ring_starts was 1 at all six corner and temperature points.
