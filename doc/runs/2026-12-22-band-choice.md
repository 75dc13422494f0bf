# Band choice at vc_ml

The band search used to count the code above the searched one at vc_mid too and keep the nearer of
the two. Where the searched code won, the loop settled above vc_mid, on the flat top of the tuning
curve, where the oscillator gain at lock is well under what the gain count between vc_ml and vc_mh
reflects. That gave 2.09 MHz at N = 7 at tt and, at the crossing ff_cold_rc_high, 1.63 MHz at
N = 6 and 1.45 MHz at N = 7. The logic and the model now count the code above at vc_ml and keep it
when it counts at most 64 there, so the loop settles between vc_ml and vc_mid. This takes one
64-cycle window and its preset fewer for each rate than before.

Before the change, the model's calibration on the parameter files of the three corners and of
ff_cold_rc_high was compared with two other choices: always preferring the code above where it
brackets the target put the loop as low as 0.57 V at ss_hot and N = 6 (1.98 MHz), and the vc_ml
rule gave the figures below.

## Runs

`signoff sim signoff/pll.toml blocks --corner C` and `signoff sim signoff/pll.toml bandhold --corner C`
in a clone of commit 6522850, three corners side by side on two threads each, with the band-hold
bench's tap table of commit 7de915d (the bench of 6522850 stopped on the missing vc_ml tap). The
detector and pump are extracted, the other blocks schematics, and the loop figures are from the
model on the parameter file each run wrote. The blocks runs took 617 to 665 s and the bandhold runs
133 to 164 s.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands, N = 5 / 6 / 7 / 8 | 7 / 10 / 12 / 13 | 11 / 13 / 14 / 15 | 1 / 5 / 7 / 9 |
| trims, N = 5 / 6 / 7 / 8 | 3 / 3 / 2 / 3 | 2 / 2 / 2 / 3 | 3 / 3 / 3 / 3 |
| bandwidth, N = 5 / 6 / 7 / 8 (MHz) | 3.940 / 4.183 / 2.709 / 4.259 | 2.662 / 3.083 / 2.162 / 3.220 | 3.464 / 3.338 / 3.127 / 2.957 |
| phase margin, N = 5 / 6 / 7 / 8 (deg) | 57.27 / 56.83 / 58.37 / 56.68 | 58.72 / 57.91 / 59.13 / 57.58 | 57.29 / 57.22 / 57.03 / 56.79 |
| relock 500 to 800 MHz (us) | 1.690 | 2.540 | 1.470 |
| rj_rms_ps (estimate) | 3.067 | 3.825 | 2.947 |
| pump settling (cycles) | 2 | 2 | 1 |
| band hold, least margin | 1.24% (700 MHz kept cold) | 6.07% (700 MHz kept cold) | -1.39% (800 MHz kept cold) |

Against the runs of the record "Loop on the drawn detector and pump", the bands changed at tt
N = 7 (11 to 12) and ff_cold N = 5 and 6 (0 to 1, 4 to 5), and the least bandwidth rose from 2.09
to 2.16 MHz. The 800 MHz codes stayed as they were at every corner, so the closed-loop runs on
transistors are not changed by this, and the jitter estimate repeats to the last digit. Band hold
at ff_cold is unchanged, since its 800 MHz band stayed 9; with band 7 kept cold, 700 MHz misses by
0.59% as before.

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`) gave 19 cases and no failures on
the new logic, and with the planted band-search fault applied to a copy it failed 17 cases.

## Crossing ff_cold_rc_high

`signoff sim bench/crossings.toml blocks --corner ff_cold_rc_high` and the same for `bandhold`, in a
clone of commit abc7194 with the band-hold bench of 7de915d (ff transistors at 1.89 V and -40 C with high resistors and MIM, the pump's
pulse bench at trim 3), outside CI, one run at a time beside the fault check of the logic. Before
the change, on commit c289ab2, the same two runs gave the left-hand figures.

| Figure | Before (c289ab2) | After (abc7194) |
|---|---|---|
| bands, N = 5 / 6 / 7 / 8 | 5 / 7 / 9 / 11 | 5 / 8 / 10 / 11 |
| bandwidth, N = 5 / 6 / 7 / 8 (MHz) | 3.716 / 1.630 / 1.453 / 3.485 | 3.716 / 3.643 / 3.336 / 3.485 |
| phase margin, worst rate (deg) | 56.64 | 56.64 |
| relock 500 to 800 MHz (us) | 2.050 | 2.050 |
| rj_rms_ps (estimate) | 3.017 | 3.017 |
| band hold, least margin | -4.54% (700 MHz kept cold) | -0.30% (800 MHz kept cold) |

loop_bandwidth now holds at this crossing. Band hold still misses there by 0.30%, at 800 MHz in
band 11 chosen at -40 C, whose 800 MHz code did not change.

## Crossing ss_cold

`signoff sim bench/crossings.toml blocks --corner ss_cold` in the same clone stopped after 281 s
where the bench fits the model's preset time constant: vctrl does not follow a single time constant
there (16.8 mV rms, as in the first crossing run), so no loop figure is measured at this crossing.
