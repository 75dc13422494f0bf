# Gain counted on the side of vc_mid where the band locks

Calibration now counts the chosen band at vc_mid first over the 512-cycle gain window. A count above
512 means the band runs faster than the target at vc_mid and locks below it, so vc_ml is counted next
and `dcount = mid - ml`. Any other count sends the second window to vc_mh and `dcount = mh - mid`.
Before, the side came from the band search, and a searched band whose 64-cycle window at vc_mid read
64 edges had its gain counted above vc_mid even where it locks below (`doc/failures/gain-count-side.md`).
The rule sits in `model/calibration.py` (`gain_taps`, `calibrate_counts`), which the logic tests and the
benches read, and in `rtl/pll_ctrl.sv` (states GAIN_MID and GAIN_SIDE, each count still taken in two
halves that must agree within one edge). The outcome list reads both sides of every window, the vc_mid
gain window included.

K0 stays 90. The parameter files `model/params/*.toml` were not made again. Every run below used them
as committed, or the blocks bench's own measurements where said. Runs were made with `make layout`
done and one to three other runs on the machine.

## Logic

`signoff sim -j 1 signoff/pll.toml logic --corner tt --out build/signoff/logic-tt` (4.1 minutes): 33 cases,
0 failures, 0 unknown outputs after reset. Every start-up case compares each rate's stored code with the
model's outcomes at tt, ss_hot, ff_cold and on the synthetic loop. The new case `gain_side` builds bands
twice as steep below vc_mid as above it, scaled so that band 10 at N = 8 counts 513.1 or 510.9 edges at
vc_mid over the gain window:

| vc_mid gain count read by the logic | Side counted | Stored trim at N = 8 | Model's outcomes |
|---|---|---|---|
| 513 | vc_ml to vc_mid | 5 | 4, 5 |
| 511 | vc_mid to vc_mh | 9 | 8, 9, 10 |

With the logic's side taken from the band search again (a temporary copy, not committed), the same case
failed on its first part: at N = 7 the logic stored trim 10 where the model's outcomes are trims 4 and 5.

`signoff sim -j 2 signoff/pll.toml flow --corner tt --out build/signoff/flow` (9.9 minutes):

| Figure | Value |
|---|---|
| setup slack, slow corner | 0.3265 ns |
| hold slack, fast corner | 0.0816 ns (removal check of the fdiv-domain reset at fdiv_gray) |
| routing and antenna violations | 0 and 0 |
| registers and outputs proven equal to synthesis | 302, none unproven |
| cells, cell area, die | 2,007, 19,651 um2, 218.85 x 218.85 um |

## Start-up table

`make startup` (tests/logic/startup.py, then `pkg/generate.py tt`) made `tests/cases/startup.toml` again.
Only ff_cold changed: its codes at 500, 600, 700 and 800 MHz are now (1, 4), (5, 4), (7, 4) and (9, 4),
against (7, 8) and (9, 8) at 700 and 800 MHz before, and the cold start takes 8,962 cycles. The package
includes of tt came out unchanged. Every rate change locked 328 cycles after its write at every corner,
and the slowest settling to 20 ps was 2.06, 2.68 and 1.74 us at tt, ss_hot and ff_cold.

## K0

`python3 bench/dev/k0_sweep.py model/params/tt.toml model/params/ss_hot.toml model/params/ff_cold.toml
tests/cases/params_ss_cold.toml --k0 70 ... 105`, model, every code the logic can store:

| K0 | tt | ss_hot | ff_cold | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| 70 | 1.86 to 4.54 MHz | 1.79 to 3.85 MHz | 2.41 to 3.67 MHz | 2.50 to 3.78 MHz |
| 76 | 2.32 to 4.54 MHz | 1.79 to 4.19 MHz | 2.41 to 4.26 MHz | 2.50 to 3.78 MHz |
| 77 | 2.32 to 5.02 MHz | 1.79 to 4.19 MHz | 2.41 to 4.26 MHz | 2.50 to 3.78 MHz |
| 86 | 2.32 to 5.02 MHz | 2.25 to 4.19 MHz | 2.41 to 4.92 MHz | 2.50 to 3.84 MHz |
| 90 | 2.80 to 5.02 MHz | 2.25 to 4.19 MHz | 2.99 to 4.92 MHz | 3.15 to 4.72 MHz, 49.96 deg |
| 91 | 2.80 to 5.81 MHz, 48.7 deg | 2.25 to 4.19 MHz | 2.99 to 4.92 MHz | 3.15 to 4.98 MHz, 48.9 deg |
| 100 | 2.80 to 5.99 MHz, 48.0 deg | 2.25 to 5.02 MHz, 47.5 deg | 2.99 to 5.58 MHz | 3.84 to 4.98 MHz, 48.9 deg |

Margins not given are at least 50 degrees. No K0 from 70 to 105 holds every corner. Up to 76 the tt top
stays at 4.54 MHz, but up to 85 ss_hot 600 MHz in band 12 takes trim 3 and gives 1.79 MHz. From 77 to 90 tt
500 MHz in band 7 takes trim 5 and gives 5.02 MHz, and above 90 the tt top reaches 5.81 MHz. K0 = 90
misses by the least, 0.017 MHz at one tt code, and was kept. On the ss, 1.71 V, -40 C file, 800 MHz in
band 15 trim 3 gives 49.96 degrees at K0 = 90, with either gain rule.

The tt code at 5.02 MHz was not moved by the new rule. 500 MHz in band 7 counts 509.3 edges at vc_mid,
so its gain is counted above vc_mid, where it locks (0.860 V), but the curve bends there: 162 MHz/V
counted against 197 MHz/V at the lock point.

## Blocks bench

`signoff sim -j 3 signoff/pll.toml blocks --corner tt,ss_hot,ff_cold --out build/signoff/blocks-gain`
(10.6 minutes), extracted detector, pump, ring and phase buffers, schematics of the other blocks. The
pump's pulse transfer was measured at the nominal 800 MHz trims, now 2, 2 and 4 (`CALIBRATED_TRIM` of
`bench/pump.py`, 7 at ff_cold before), and the model figures use the bench's own measurements at each
corner over every code the logic can store:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop_bandwidth (row 2 to 5 MHz) | 2.804 to 5.017 MHz (missed) | 2.25 to 4.189 MHz | 2.914 to 4.804 MHz |
| phase_margin (row at least 50 deg) | 51.2 deg | 51.13 deg | 53.99 deg |
| relock_time (row at most 4 us) | 1.99 us | 2.25 us | 1.41 us |
| jitter estimate (row at most 10 ps) | 2.973 ps | 3.76 ps | 2.536 ps |
| pump pulse gain at the trim above | 1.3416 | 1.2674 | 1.2203 |

At ff_cold the codes the logic can store are 500 MHz band 1 trim 3 or 4, 600 MHz band 5 trim 3 or 4,
700 MHz band 7 trim 4 or 7 (band 7 counts within one edge of 512 at vc_mid there) and 800 MHz band 9
trim 4. Before, 800 MHz could also store trim 7 or 8 (6.35 and 7.13 MHz). The dll_settle row of the
same bench is not measured, since the read-strobe delay line is not built.

## Loop bench at ff_cold

`signoff sim -j 1 signoff/pll.toml loop --corner ff_cold --out build/signoff/loop-ff` (26.5 minutes, 26.42 of
them in the loop run, one other run on the machine), extracted detector, pump, ring and phase buffers:

| Figure | Value |
|---|---|
| calibration from open-loop transistor counts | band 9, trim 4, dcount 19, one outcome, none failed |
| locked, locked before the step | 1, 1 |
| settled_before_step | 0 |
| static_phase_error (row at most 100 ps) | 3.595 ps |
| ref_spur (row at most -32 dBc) | -69.32 dBc |
| power | 10.095 mW |
| vctrl at lock | 0.8624 V |
| pulse gain, reset overlap | 1.2202, 228.8 ps |
| model_agreement | not measured |

The static phase error and spur equal the ff_cold figures that `signoff/pending` gave from a run before
CI. The bench runs the stored code with the least pump current, and trim 4 was already the least of the
codes the old rule could store for 800 MHz at ff_cold in the model (4, 7 and 8). The loop had not
settled when the reference stepped at 2.5 us (offset drift before the step 5.165 ps), so the bench left
the model comparison out. From 1.2 to 2.4 us the detector offset, averaged over 200 ns, wandered between
-2.1 and 8.8 ps with vctrl within 0.6 mV, which is a hunt across about 10 ps rather than a slow approach.

## Unit tests

`python3 -m pytest -q tests` on the final commit: 321 passed. The model's tests hold a searched band whose
vc_mid gain window reads 512 or 513 edges, and the two outcomes count their gain above and below vc_mid.
