# Loop on the drawn ring and phase buffers

Every bench below simulated the extracted detector, pump, ring and phase buffers (three-stage buffer of
`doc/runs/2026-12-23-buf-taper.md`) and the schematics of the other blocks. Each was run as
`signoff sim -j 1 signoff/pll.toml BENCH --corner C --out build/signoff/BENCH-C` after `make layout`,
with two to four other runs on the machine (load average 7 to 10 on eight cores).

## Blocks bench, K0 = 66 first

The pump's pulse transfer was taken at the nominal 800 MHz trims of the drawn ring (`CALIBRATED_TRIM` of
`bench/pump.py`: 1, 1 and 5). Model figures over every code the logic can store:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop_bandwidth (row 2 to 5 MHz) | 1.792 to 3.996 MHz | 1.306 to 2.665 MHz | 1.826 to 5.391 MHz |
| phase_margin (row at least 50 deg) | 53.51 deg | 54.26 deg | 50.36 deg |
| jitter estimate (row at most 10 ps) | 3.618 ps | 4.441 ps | 2.328 ps |
| relock_time (row at most 4 us) | 1.98 us | 2.04 us | 1.84 us |

The lowest bandwidths come from stored codes whose lock point lies outside the window in which their
gain was counted. At tt, 800 MHz is stored in band 13 and locks at 0.975 V, above vc_mh (0.937 V),
where the local gain is 151 MHz/V against the 259 MHz/V counted between vc_mid and vc_mh. At ff_cold,
800 MHz in band 9 locks at 0.857 V, below vc_mid, but the window at vc_mid reads 64 or 65 edges, so the
logic may count the gain above vc_mid (162 to 178 MHz/V against 299 MHz/V at the lock point) and store
trim 7 or 8. The parameter files are committed as model/params/*.toml.

## K0

`bench/dev/k0_sweep.py model/params/tt.toml model/params/ss_hot.toml model/params/ff_cold.toml --k0 ...`
gives the model's bandwidth and margin over every storable code for each K0 (pump figures of the three
parameter files):

| K0 | tt | ss_hot | ff_cold |
|---|---|---|---|
| 60 | 1.79 to 3.14 MHz | 1.31 to 2.66 MHz | 1.83 to 4.56 MHz |
| 66 | 1.79 to 4.00 MHz | 1.31 to 2.66 MHz | 1.83 to 5.39 MHz |
| 72 | 2.23 to 4.36 MHz | 1.72 to 3.71 MHz | 2.35 to 5.39 MHz |
| 78 | 2.23 to 4.83 MHz | 1.72 to 4.05 MHz | 2.35 to 6.20 MHz |
| 90 | 2.69 to 4.83 MHz | 2.16 to 4.05 MHz | 2.91 to 6.98 MHz |
| 96 | 2.69 to 5.61 MHz, 49.0 deg | 2.16 to 4.86 MHz, 48.0 deg | 2.91 to 7.71 MHz |

No K0 holds the window at all three corners, since ff_cold alone spans 2.95:1 at K0 = 66 against the
window's 2.5:1. The same sweep with the pump's unit current halved and K0 doubled (finer trim steps),
run on the parameter files of the earlier single-stage buffer, left each corner's span about as wide
(ss_hot 1.46 to 3.84 MHz at K0 = 66, 1.57 to 3.84 MHz at K0 = 132), so the spread comes from the gain
shape of case T1 more than from the trim's resolution.

K0 = 90 puts tt and ss_hot nearest the window, so it was taken. The blocks bench with the pump's
pulse transfer at the nominal trims of K0 = 90 (2, 2 and 7) gave:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop_bandwidth (row 2 to 5 MHz) | 2.804 to 5.017 MHz | 2.25 to 4.189 MHz | 2.991 to 7.133 MHz |
| phase_margin (row at least 50 deg) | 51.2 deg | 51.13 deg | 50.5 deg |
| jitter estimate | 2.973 ps | 3.76 ps | 2.062 ps |
| relock_time | 1.99 us | 2.25 us | 1.41 us |

The tt miss of 0.017 MHz is one code (500 MHz in band 7, trim 5, whose gain was counted at 162 MHz/V
against 197 MHz/V at its lock point). At ff_cold, 800 MHz in band 9 locks at 0.857 V, below vc_mid, but the
window at vc_mid reads 64 or 65 edges, so the logic may count the gain above vc_mid (162 to 178 MHz/V
against 299 MHz/V at the lock point) and store trim 7 or 8 (6.35 and 7.13 MHz). The parameter files of
these runs are committed as model/params/*.toml, and the start-up table and package includes were made
again from them (`make startup`).

The start-up cases first failed at ff_cold on the new parameter files, with K0 = 66 and 90 alike: after
the first rate change the detector offsets of the last 20 cycles were not all finite. The drawn ring's
parameters put fdiv 9.7 ps after fref at ff_cold (-0.13 ps before), so the last fref edge's fdiv edge
had not been simulated when the offsets were taken. The case now runs one more cycle before it reads them
(`doc/failures/startup-last-edge.md`).

## Loop bench

The three columns ran with K0 = 66. With K0 = 90 the bench ran at ss_hot only before CI (band 15 trim 2,
19.01 minutes): every row met, static phase error 50.885 ps, spur -72.38 dBc, 5.092 mW, model agreement
5.28%.

| Figure, K0 = 66 | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, locked before the step | 1, 1 | 1, 1 | 1, 1 |
| settled_before_step | 1 | 1 | 0 |
| static_phase_error (row at most 100 ps) | 28.082 ps | 25.43 ps | 20.436 ps |
| ref_spur (row at most -32 dBc) | -75.02 dBc | -73.43 dBc | -73.34 dBc |
| power (row at most 12 mW at tt) | 6.7864 mW | 5.0783 mW | 10.0476 mW |
| model_agreement (row at most 20%) | 13.51% | 12.19% | not measured |
| band, trim | 13, 1 | 15, 1 | 9, 2 |
| loop_run_minutes | 22.79 | 15.96 | 27.23 |

At ff_cold the loop had not settled when the reference stepped at 2.5 us, so the bench leaves the model
comparison out and model_agreement fails as not measured. The deck holds 1651 elements against 1087 with
schematic ring and buffers, and the bench's `minutes` was raised from 30 to 40 so that the ff_cold run,
27 minutes beside other runs, is not stopped in CI.
