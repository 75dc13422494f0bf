# Third whole CI run

Run: `.ci/run` in a fresh clone of commit "Pending list: rows met by the repaired pump, the model and
the logic leave it", beside a link to `../shared`, with an empty HOME, on eight cores. It took
42 minutes (pytest 125 passed, the spec rows 31 minutes, the three planted faults 11 minutes) and
ended SIGNOFF OPEN with exit 0: every failed item stands in `signoff/pending`. For part of the
run the machine also carried the blocks bench of another corner. That commit still had a preset
wait of 40 cycles, so its relock figures are replaced by `doc/runs/2026-12-22-relock.md`.

## Closed loop on transistors (schematic)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, settled_before_step | 1, 1 | 1, 1 | 1, 1 |
| static_phase_error_ps | 40.96 | 51.63 | 11.92 |
| phase_offset_before_step_ps | -40.49 | -51.66 | -11.92 |
| offset_drift_before_step_ps | 0.005 | 0.574 | 0.008 |
| offset_drift_ps (last 20 cycles) | 0.367 | -0.619 | -1.454 |
| ref_spur_dbc | -64.02 | -62.69 | -61.09 |
| power_mw | 3.524 | 2.742 | 4.895 |
| model_error_pct | 15.49 | 9.23 | 8.02 |
| band, trim, gain dcount | 13, 4, 21 | 15, 4, 21 | 9, 5, 18 |
| icp_ua, reset_overlap_ps | 25.23, 244.6 | 19.91, 314.4 | 38.40, 196.4 |
| loop_devices | 511 | 511 | 511 |
| run time, one thread | 22.8 min | 21.2 min | 22.1 min |

Alone, the same loop runs took 8 to 10 minutes. The pump's pulse bench in `blocks`, at the same
trims, put its zero offset at -39.83, -50.25 and -15.11 ps, within 0.7, 1.4 and 3.2 ps of the
loop's settled offset before the step.

## Model, blocks bench

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_mhz, N = 5 / 6 / 7 / 8 | 4.108 / 2.761 / 2.947 / 3.324 | 3.330 / 3.745 / 3.770 / 4.370 | 4.141 / 3.534 / 4.282 / 4.250 |
| phase_margin_deg, N = 5 / 6 / 7 / 8 | 56.97 / 58.38 / 58.37 / 58.12 | 57.30 / 56.13 / 56.05 / 54.08 | 57.23 / 57.32 / 57.14 / 57.16 |
| cp_settle_cycles | 2 | 2 | 2 |

## Other rows

| Row | tt -40 | tt 105 | ss -40 | ss 105 | ff -40 | ff 105 |
|---|---|---|---|---|---|---|
| band_top (MHz) | 1185.1 | 1100.6 | 907.4 | 885.3 | 1478.5 | 1330.9 |
| band_bottom (MHz) | 310.7 | 300.8 | 208.0 | 211.3 | 443.6 | 418.5 |
| band_overlap (%) | 38.48 | 39.88 | 32.40 | 34.77 | 43.33 | 43.34 |
| ring_start | 1 | 1 | 1 | 1 | 1 | 1 |
| bank_drift (%) | 0.0000 | 0.0006 | 0.0000 | 0.0001 | 0.0002 | 0.0002 |
| preset_settle (ns) | 320.2 | 337.5 | 425.0 | 430.0 | 240.5 | 258.3 |

logic_bench 0 and logic_reset 0. The rows jitter, phase_spacing, phase_spacing_corners,
setup_slack, hold_slack and flow_violations had no bench and stood open in `signoff/pending`.

## Planted faults

| Patch | Row | Result |
|---|---|---|
| pump_output_narrow | loop_bandwidth | caught, 0.88 to 1.41 MHz, all 12 values outside |
| band_bank_swap | band_overlap | caught, -158.2 to -151.3%, all 6 values outside |
| band_search_inverted | logic_bench | caught, 17 failed cases |
