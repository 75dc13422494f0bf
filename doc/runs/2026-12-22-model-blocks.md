# Blocks bench and loop model at three corners

Run: `make params CORNER=tt`, then ss_hot and ff_cold, one corner at a time, each through
`signoff sim signoff/pll.toml blocks` with two simulations at once. Every figure is from schematic
netlists of commit "Pending list: rows met by the repaired pump, the model and the logic leave
it", whose circuits are those of "Loop bench calibrates as the logic does, measures the pump and
filter at its corner and compares the model's step response". The pump's pulse bench ran at the
800 MHz trims of the table below (4, 4 and 5). The loop figures are from the model, with K0 = 101
and PRESET_CYCLES = 40. The parameter files written by these runs are `model/params/tt.toml`,
`ss_hot.toml` and `ff_cold.toml`. Each corner took about 5 minutes of wall time and 8 to 9 minutes
of one thread.

## Loop figures after trim

| Rate | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| N = 5 | band, trim, dcount | 7, 4, 22 | 11, 3, 23 | 0, 5, 18 |
| | Kvco at lock (MHz/V) | 284.1 | 284.4 | 231.5 |
| | bandwidth (MHz) | 4.108 | 3.330 | 4.141 |
| | phase margin (deg) | 56.97 | 57.30 | 57.23 |
| N = 6 | band, trim, dcount | 9, 4, 20 | 13, 3, 23 | 4, 4, 19 |
| | Kvco at lock (MHz/V) | 232.4 | 384.2 | 286.3 |
| | bandwidth (MHz) | 2.761 | 3.745 | 3.534 |
| | phase margin (deg) | 58.38 | 56.13 | 57.32 |
| N = 7 | band, trim, dcount | 11, 4, 20 | 14, 4, 22 | 7, 5, 18 |
| | Kvco at lock (MHz/V) | 289.0 | 360.9 | 334.6 |
| | bandwidth (MHz) | 2.947 | 3.770 | 4.282 |
| | phase margin (deg) | 58.37 | 56.05 | 57.14 |
| N = 8 | band, trim, dcount | 13, 4, 21 | 15, 4, 22 | 9, 5, 18 |
| | Kvco at lock (MHz/V) | 370.9 | 481.8 | 379.7 |
| | bandwidth (MHz) | 3.324 | 4.370 | 4.250 |
| | phase margin (deg) | 58.12 | 54.08 | 57.16 |
| | relock, 500 to 800 MHz (us) | 1.650 | 1.830 | 0.740 |

No rate failed calibration. The rows loop_bandwidth (2 to 5 MHz), phase_margin (at least 50
degrees) and relock_time (at most 4 us) were met at every corner. The row jitter was not measured,
because the blocks bench prints no rj_rms_ps yet.

## Parameters

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump unit up, down (uA) | 5.043, 5.048 | 4.012, 3.950 | 6.341, 6.460 |
| net idle current (nA) | 0.258 | 0.147 | 0.428 |
| pump zero offset (ps) | -39.83 | -50.25 | -15.11 |
| pulse gain | 0.969 | 1.071 | 0.931 |
| reset overlap (ps) | 187.7 | 241.4 | 150.0 |
| R1 (kohm), C1, C2 (pF) | 11.885, 26.78, 1.814 | 14.043, 29.93, 2.032 | 9.929, 23.78, 1.607 |
| preset time constant, slowest tap (ns) | 56.2 | 77.0 | 40.7 |
| vc_lo, vc_mid, vc_hi (V) | 0.540, 0.847, 1.154 | 0.514, 0.803, 1.092 | 0.565, 0.890, 1.214 |
| divider delay (ps) | 811 | 875 | 767 |

## Earlier runs

The same bench ran twice before at each corner on the same circuits. The first run, with the pump
bench then in the working tree and K0 = 130, gave 3.93 to 4.96 MHz at tt, 4.41 to 5.34 MHz with
margins down to 50.46 degrees at ss_hot, and 4.89 to 5.06 MHz at ff_cold, so N = 6 and 8 at
ss_hot and N = 6 to 8 at ff_cold missed the 5 MHz limit. Its relock at ff_cold read 12.000 us, the
whole run, from a fault in the settling check. Both are described in the failure notes on the
first K0 and on the relock end. The second run, at the committed pump with its pulse bench still
at trims 6, 5 and 7 and with K0 = 101, gave 2.77 to 4.12 MHz and at least 56.95 degrees at tt,
3.29 to 4.32 MHz and at least 54.24 degrees at ss_hot, 3.55 to 4.30 MHz and at least 57.13
degrees at ff_cold, and relock times of 1.83, 1.84 and 0.74 us. The pump's zero offset then read
3.93, -15.46 and 2.18 ps, against -39.83, -50.25 and -15.11 ps at the trims now used.

## Pump output fault

The blocks bench also ran at tt on a copy of commit "Record the blocks bench and loop model runs at
three corners" with the planted pump fault (output mirror devices at a quarter of their width)
applied. The pump unit fell to 1.48 uA, the trims
stayed at 4, and the model gave 0.888 to 1.173 MHz of bandwidth, 43.9 to 49.9 degrees of margin
and 4.5 us of relock, so loop_bandwidth, phase_margin and relock_time all failed.
