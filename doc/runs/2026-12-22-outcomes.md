# Loop rows on every stored code, and the gain count beside the lock point

A window of the calibration logic starts at a reference edge, not at an fdiv edge, so it counts its
exact number of fdiv periods rounded down or up with its phase. The model now enumerates every
(band, trim, failed) code that the logic can store when each count takes either reading
(`calibration.outcomes`), and both the blocks bench and the logic bench read that one enumeration.
The blocks bench prints `bandwidth_mhz` and `phase_margin_deg` once for each code, and `relock_us`
once for each pair of 500 and 800 MHz codes, so the rows are judged on the worst code. A code with
cal_fail set at a rate whose nominal calibration passes is counted in `failed_outcomes`, judged by
the project row `calibration_outcomes`.

The band choice keeps the code above the searched one when it reaches the target at vc_ml, so that
band locks below vc_mid, while the searched band itself locks at or above vc_mid. The gain used to
be counted between vc_ml and vc_mh for either. It is now counted between vc_ml and vc_mid for the
code above and between vc_mid and vc_mh for the searched code, over 512 reference cycles, so that
the count keeps the resolution it had with 256 cycles over twice the span (dcount 15 to 26 against
18 to 23). K0 stays 76.

## Choice of the gain taps

All figures are from the model on the committed parameter files of tt, ss_hot and ff_cold (the
blocks bench's parameters at each corner), every stored code, K0 swept for each choice.

| Gain count | K0 | dcount | Bandwidth, every code (MHz) | Least margin (deg) |
|---|---|---|---|---|
| vc_ml to vc_mh, 256 cycles (as before) | 76 | 18 to 23 | 2.09 to 4.26 | 56.3 |
| vc_ml to vc_mid, 512 cycles, every band | 73 (gain_constant) | 22 to 26 | 1.61 to 3.16 | 53.7 |
| vc_ml to vc_mid below, vc_mid to vc_mh above, 256 cycles | 35 | 6 to 13 | 2.09 to 4.94 | 54.7 |
| vc_ml to vc_mid below, vc_mid to vc_mh above, 512 cycles | 76 | 15 to 26 | 2.09 to 4.94 | 54.7 |
| the same | 68 to 70 | 15 to 26 | 2.09 to 4.10 | 54.7 |

One pair for every band cannot follow the lock point, since the searched band locks above vc_mid
and the band above it below. With the side chosen by the band, the least bandwidth stays 2.09 MHz,
set by tt at 700 MHz in band 11 (locked at 0.939 V, 192 MHz/V, against 254 MHz/V counted between
vc_mid and vc_mh), which the curve's flat top above vc_mh causes. `calibration.gain_constant` gives
72.9 and changes no worst figure, so K0 was kept. K0 = 68 to 70 would take the highest bandwidth
from 4.94 to 4.10 MHz with the same least figures.

## Codes and figures

From `python3 -c` calls of `calibration.outcomes` and `analysis.loop_figures` on the committed
parameter files at commit 92d0624 (model). Each entry is band, trim (dcount), bandwidth, margin.

| Corner | N | Nominal | Every stored code |
|---|---|---|---|
| tt | 5 | 7, 3 | 7, 2 (25) 2.92 MHz 58.4 deg; 7, 3 (17) 3.94 MHz 57.3 deg; 7, 4 (16) 4.94 MHz 55.2 deg |
| tt | 6 | 10, 2 | 10, 2 (25) 3.10 MHz 58.3 deg |
| tt | 7 | 12, 2 | 11, 3 (17) 2.09 MHz 57.4 deg; 11, 4 (16) 2.60 MHz 58.3 deg; 12, 2 (25) 2.71 MHz 58.4 deg |
| tt | 8 | 13, 2 | 13, 2 (24) 3.16 MHz 58.3 deg |
| ss_hot | 5 | 11, 3 | 11, 3 (19) 3.57 MHz 56.7 deg |
| ss_hot | 6 | 13, 3 | 13, 2 (26) 3.08 MHz 57.9 deg; 13, 3 (20) 4.10 MHz 55.0 deg |
| ss_hot | 7 | 14, 3 | 14, 3 (19) 2.91 MHz 58.3 deg |
| ss_hot | 8 | 15, 3 | 15, 3 (19) 3.22 MHz 57.6 deg |
| ff_cold | 5 | 1, 2 | 1, 2 (23) 2.61 MHz 56.0 deg |
| ff_cold | 6 | 5, 2 | 4, 4 (15) 3.37 MHz 57.2 deg; 5, 2 (23) 2.53 MHz 55.7 deg |
| ff_cold | 7 | 7, 4 | 7, 2 (22) 2.38 MHz 55.2 deg; 7, 3 (21) 3.13 MHz 57.0 deg; 7, 4 (15) 3.93 MHz 57.3 deg |
| ff_cold | 8 | 9, 4 | 9, 2 (22) 2.26 MHz 54.7 deg; 9, 3 (21) 2.96 MHz 56.8 deg; 9, 4 (15) 3.70 MHz 57.3 deg |

No code fails calibration at any corner. The worst relock from 500 to 800 MHz over every pair of
stored codes is 1.78 us at tt (3 pairs), 2.54 us at ss_hot (1 pair) and 1.95 us at ff_cold
(3 pairs). These are model figures on the committed parameter files.

`signoff sim signoff/pll.toml blocks --corner tt --out build/signoff/blocks-tt` at commit bce1b92
(detector and pump extracted, the other blocks schematics, loop figures from the model on the
parameters the run measured) gave the same codes and figures at tt: bandwidth 2.090 to 4.943 MHz
over the 8 stored codes, least margin 55.17 deg, relock 1.780 us over the 3 pairs of stored 500 and
800 MHz codes, no failed code, and 3.49 ps of estimated random jitter at 800 MHz (3.07 ps before),
since the nominal 800 MHz trim fell from 3 to 2 (dcount 24). The blocks bench was not run at ss_hot
or ff_cold after the change.

## Logic

`signoff sim signoff/pll.toml logic --corner tt --out build/signoff/logic-tt` at commit 92d0624
(Icarus, logic around the model): 19 cases, 0 failures, 0 unknown outputs after reset. The stored
codes of every corner lie among the enumerated ones. With the planted fault
`tests/faults/band_search_inverted.patch` applied to a copy (it applies with an offset of 8 lines),
the same bench gave 17 failures of 19 cases. `make startup` wrote the start-up table again: the
two longer gain windows take calibration from about 6,580 to 8,630 reference cycles (86 us), and
the codes are tt 7/2, 10/2, 11/3, 13/2, ss_hot 11/3, 13/3, 14/3, 15/3 and ff_cold 1/2, 5/2, 7/2,
9/4 (band/trim, N = 5 to 8). The OpenROAD flow was not run again on the changed logic.

The package's testbench (`pkg/tb_hebe_strobe.sv`) checked each rate's band exactly and its trim
within one code of the start-up table. Its own run stored 700 MHz in band 12 trim 2 at tt where
the table holds band 11 trim 3, both codes the logic can store, so it now accepts every code of the
enumeration, which `pkg/generate.py` writes into its include.
