# Ring drift over temperature: second round of attempts

The second round starved the ring on both sides from one reference current made inside the
oscillator, with a differential pair against a local ratiometric tap for the control. The best
candidate, C18, holds band_hold at all three locked corners (7.21% at tt, 3.32% at ss_hot, 5.68% at
ff_cold) with a top band of 1047 MHz at vc_hi at ss and -40 C and a bottom band of 441 MHz at vc_lo
at ff and -40 C. Its drift at vc_mid is +1.3% at tt, +2.5% (band 15) to +5.3% (band 11) at ss_hot's
process and -0.8% (band 0) at ff_cold's process, so it still has two signs across the corners and
exceeds 4% in the middle bands at ss. The other-end bandwidth leaves 2 to 5 MHz on one code at tt
(5.48 MHz) and one at ff_cold (1.77 MHz), and the ring draws about four times the committed ring's
power. It starts from the latched state at tt, ss_hot and ff_cold at both temperature ends
(`latch`), but its frequency with vctrl held moves by 1.18% at ss_hot (`drift`, against at most
0.05%). `ip/pll_vco.spice` is therefore unchanged.

## How the candidates were run

Every candidate is the committed cell set with only `pll_vco` changed, written by a local generator
under `build/probe/` (not committed). The probe runs the band deck of the `bands` bench through
`bench/bands.py` `point` (bias ladder, ring, eight buffers and their mux loads, vctrl held through
1 kohm) with the corner's header and cell netlist as `signoff sim` writes them for tt, ss_hot and
ff_cold, the deck setting its own temperature. The seven control voltages are those of the first
round: vc_lo - 50 mV, vc_lo, vc_ml, vc_mid, vc_mh, vc_hi and vc_hi + 50 mV, each a fixed fraction of
the corner's supply. A probe of one band at seven points and two temperatures took 50 s to 2 min
with one or two ngspice runs at a time. DC sweeps of the bias chain (ring at rest) and transients
that also saved the starved rails were used as diagnostics.

The crossings ss_cold and ff_hot share their process, supply and passives with ss_hot and ff_cold
and differ only in temperature. A drift measured from -40 to 105 C at ss_hot's or ff_cold's process
and passives therefore covers them too. Nothing was run at the passive crossings.

Every candidate carries 10 fF of wire on each ring node and 10 fF on each starved rail, and the bank
of the first round's V10 (unit capacitor 3.3 um square, switches 0.85 um per unit, hold devices on
every bottom plate) unless the table says otherwise.

## Attempts

"Top at ss" is band 15 at vc_hi at ss_hot's process, -40 / 105 C. "Bottom at ff" is band 0 at vc_lo
at ff_cold's process and -40 C. "Gain ratio" is the highest over the lowest local gain from vc_ml to
vc_hi + 50 mV, at -40 / 105 C. "Drift" is the change from -40 to 105 C at vc_mid, on band 8 or 10 at
tt, band 15 at ss and band 0 at ff unless the cell says otherwise. The aims are a top of at least
920 MHz, a bottom of at most 500 MHz, a gain ratio within 2 and a drift within 4% of one sign.

| # | Change | Top at ss (MHz) | Bottom at ff (MHz) | Gain ratio | Drift tt | Drift ss | Drift ff | band_hold | Bandwidth at the other end |
|---|---|---|---|---|---|---|---|---|---|
| C1 | both sides starved by mirrors (20 outputs a side) from a copy of the bias core (threshold difference over res_high_po, regular pfet mirror 16/2); lvt pfet pair 8/1 against a local 0.47 vdda tap, one tail a side, 7.5 kohm between the sources; floor 4.5 unit currents | not run | not run | tt 9.7 / 2.5 | +7.3% | not run | not run | not run | not run |
| C2 | C1 with lvt pfet mirrors 32/1 and the pair 40/0.5 | not run | not run | tt 1.3 / 1.2 (vc_ml to vc_hi) | +6.1% | not run | not run | not run | not run |
| C3 | C2 with a gate-source reference (nfet 4/1 over 32 kohm) in place of the core | not run | not run | tt 1.3 / 1.2 (vc_ml to vc_hi) | +5.3% | not run | not run | not run | not run |
| C3b | C3 with the reference nfet 40/1 over 26 kohm | 921 / 894 | 367 | ss 6.8 / 2.4, ff 2.4 / 1.9 | -1.2% | -5.2% | -4.7% | not run | not run |
| C4a | C3 with tails of 4 unit currents, floor 2.5, 8 kohm, 24 outputs, reference nfet 16/1 | 859 / 919 | not run | ss 7.3 / 1.9 | not run | +6.5% | not run | not run | not run |
| C4b | C4a with the reference nfet 40/1 | 880 / 913 | 334 | ss 7.7 / 1.9, ff 1.7 / 1.5, tt 2.8 / 1.6 | +0.6% | +1.8% | -2.9% | not run | not run |
| C5 | C4b with an lvt nfet pair 40/0.5 against a 0.5 vdda tap, nfet tails on the reference, an lvt pfet diode 64/1 turning the pair current | 865 / 911 | 298 | ss 2.0 / 1.8, ff 1.6 / 1.6 | not run | +7.8% | +0.4% | not run | not run |
| C6 | C5 with the pair 120/0.5, 12 kohm between the sources, the tap at 0.47 vdda, 28 outputs | 926 / 967 | 367 | ss 1.8 / 1.7, ff 2.0 / 1.5 | not run | +5.5% | -1.9% | not run | not run |
| C7 | C6 with a native pair (nfet_03v3_nvt 40/0.5) | 906 / 952 | 376 | ss 19 / 6.1, ff 1.4 / 2.2 | not run | +5.4% | -1.5% | not run | not run |
| C10 | C6 with the threshold-difference core again, its lvt twin 14 um against 20 um (3.7 kohm), tails on the core's diode | 912 / 937 | 357 | ss 1.9 / 1.8, ff 1.5 / 1.6 | not run | +3.6% (vc_lo +19.6%) | -2.7% | not run | not run |
| C11 | C10 with the twin 14.5 um, the pair 240/0.5, ring mirror diodes 32/0.5 and 80/0.5 | 963 / 989 | 376 | ss 1.9 / 1.7, ff 1.4 / 1.4 | not run | +3.6%, band 8 +6.6% | -2.3%, band 8 -4.0% | not run | not run |
| C12 | C11 with the ring mirrors at 64/1 and 160/1 | 1029 / 1050 | 412 | ss 5.7 / 2.8, ff 2.2 / 1.9 (vc_lo to vc_hi + 50 mV) | not run | +2.4% | -4.5% | not run | not run |
| C13 | C12 with the ring mirrors at 128/1 and 320/1 | 1072 / 1092 | not run | ss 1.5 / 1.4 (vc_ml to vc_hi) | not run | +2.1% | -4.0% | not run | not run |
| C14 | C13 with the ring at 1.5 times (pfet 24, nfet 12, latch 12 / 15) | 1056 / 1080 | not run | ss 1.4 / 1.3 (vc_ml to vc_hi) | not run | +2.7% | -0.6% | not run | not run |
| C15 | C14 with the twin 15 um | 1063 / 1090 | 454 | ss 1.8 / 1.6, ff 1.3 / 1.2, tt 1.6 / 1.4 | +2.2% (vc_lo +10.4%) | +3.3% (vc_lo +15.1%), band 11 +6.1% (vc_lo +25.3%) | -0.7% (vc_ml +0.4%, vc_lo +5.6%) | tt 3.84%, ss_hot -1.03%, ff_cold 4.26% | tt 1.79 to 5.27 MHz, ss_hot 2.35 to 5.77 MHz, ff_cold 1.55 to 4.93 MHz |
| C16 | C15 with the tap at 0.52 vdda | not run | not run | ss band 11 1.8 / 1.7 | not run | band 11 +6.3% | not run | not run | not run |
| C17 | C15 with the bank switches doubled | 1013 / 1040 | not run | not run | not run | +3.3%, band 11 +6.0% | not run | not run | not run |
| C18 | C15 with the twin 14 um | 1047 / 1071 | 441 | ss 1.3 / 1.4, ff 1.5 / 1.2, tt 1.3 / 1.2 (vc_ml to vc_hi) | +1.3% (band 10) | +2.5%, band 11 +5.3% | -0.8% (vc_lo +5.1%) | tt 7.21%, ss_hot 3.32%, ff_cold 5.68% | tt 2.09 to 5.48 MHz, ss_hot 2.74 to 4.69 MHz, ff_cold 1.77 to 4.42 MHz |

## Diagnostics

The reference current, read as the current of the ring mirrors' diode at vc_mid with the ring at
rest, changed from -40 to 105 C as follows.

| Reference | ss_hot's process | tt | ff_cold's process |
|---|---|---|---|
| gate-source voltage of an nfet 40/1 over 26 kohm (C7) | -7.1% | not run | -13.1% |
| threshold difference, twins equal at 20/2 (C1 core) | -7.7% | -7.9% | -7.8% |
| threshold difference, lvt twin 13.3 um | -14.8% | not run | -14.4% |
| threshold difference, lvt twin 10 um | -20.8% | not run | -19.7% |
| threshold difference, lvt twin 6.7 um | -30.9% | not run | -28.0% |

The ring's supply current and the mean levels of the starved rails during oscillation (band 15 at
ss_hot's process, band 0 at ff_cold's, vc_mid):

| Candidate, corner | vsn at -40 / 105 C (V) | vsp at -40 / 105 C (V) | Supply current at -40 / 105 C (mA) | Current change |
|---|---|---|---|---|
| C11, ss | 0.114 / 0.187 | 1.595 / 1.581 | 2.213 / 2.128 | -3.8% |
| C11, ff | 0.176 / 0.251 | 1.681 / 1.701 | 3.639 / 3.367 | -7.5% |
| C12, ss | 0.100 / 0.145 | 1.626 / 1.596 | 2.496 / 2.431 | -2.6% |
| C12, ff | 0.213 / 0.257 | 1.756 / 1.740 | 3.958 / 3.593 | -9.2% |

## Findings

- A pair against a ratiometric tap removes the control device's threshold from the centre of the
  curve. The gain ratio came within 2 on most candidates from C5 on, against 2.5 to 3.5 in the
  first round.
- The gate-source reference has a drift that depends on the process (-7% at ss, -13% at ff), so it
  moves the corners apart. The threshold-difference core drifts by the same amount at every process,
  and the width of its lvt twin sets that amount (-8% with equal twins, -14.6% at 13.3 um, -29% at
  6.7 um), because the narrower twin subtracts a term proportional to absolute temperature.
- At a fixed reference current the ring itself runs about 5% faster hot. With the reference at
  -12% the sum would be near -7% at every corner, but the ring does not draw the reference current.
  Its starving mirrors sit at 0.10 to 0.26 V across, out of saturation and deepest at ss and -40 C,
  so the ring current falls only 2.6 to 3.8% from -40 to 105 C at ss against 7.5 to 9.2% at ff.
  That difference is the 4 to 7% between the ss and ff drift of every candidate from C5 on, and
  longer and wider mirrors (C12, C13) and a wider ring (C14) narrowed it only to about 4%.
- At ss the drift grows as the band's capacitance grows (C15: +3.3% in band 15, +6.1% in band 11).
  Doubling the bank switches (C17) did not change it, so the switches' resistance is not the cause.
- Below vc_ml at ss and -40 C the pair's vctrl-side tail leaves saturation, its source falls near
  ground, and the lvt input device then conducts by its own threshold. The curve steepens there
  (550 to 1050 MHz/V from vc_lo to vc_ml) and the drift at vc_lo reaches +15 to +27%. A native pair
  (C7) keeps the bottom but its drain leaves saturation at the top, which flattened the curve above
  vc_hi at ss (gain ratio 19).
- The band-hold miss of C15 at ss_hot is for rates calibrated at 105 C and judged at -40 C (500 MHz
  in band 7 by -0.29%, 700 MHz in band 11 by -1.03%), where the +6% drift of the middle bands at
  ss takes the rate past the band's top.
- C15 and C18 draw 4.9 to 5.3 mW at ss_hot, 6.3 to 6.9 mW at tt and 7.3 to 8.2 mW at ff_cold on
  the oscillator supply (probe, band 15, 10 and 0, vc_mid), against about 1.5 mW for the committed
  ring at ss_hot.
- A reference that falls about 1.5% more over temperature (C18 against C15) moved every drift down
  by 0.8 to 1%, and the band hold at ss_hot from -1.03% to 3.32%. The band hold is therefore set by
  the largest positive drift, in the middle bands at ss.

## The candidate C15

C15 is the candidate from which C18 differs only in the width of the core's lvt twin (15 um in
place of 14 um). Most measurements were made on C15.

| Device | Size | Reason |
|---|---|---|
| ring pfet, eight | 24/0.15, source on vsp | speed at ss with the starved rail |
| ring nfet, eight | 12/0.15, source on vsn | speed at ss with the starved rail |
| latch pfet and nfet, eight each | 12/0.15 and 15/0.15, on vsp and vsn | the committed ratio to the ring devices |
| core diode and lvt twin | nfet 20/2 and lvt nfet 15/2 | threshold difference with a subtracted ptat term |
| core mirror | two lvt pfets 32/1 | unit current, headroom at ss |
| core resistor | res_high_po 1 x 11.5 um | sets the unit current |
| start-up | as in the bias core, with the pull-up always on | leaves the zero-current state |
| local tap | res_high_po 1 x 48.8 um over 1 x 43.2 um | 0.47 vdda, ratiometric |
| pair | lvt nfet 240/0.5, two | threshold cancels against the tap |
| tails | nfet 40/2, two, gates on the core diode | two unit currents each |
| degeneration | res_high_po 1 x 37 um between the sources | about 12 kohm, sets the slope |
| turning diode and copy | lvt pfet 64/1, two | pair current into the ring mirror |
| floor | lvt pfet 80/1 on the core mirror | 2.5 unit currents |
| ring mirror, nfet side | diode 128/1 and 28 outputs 128/1 on vsn | tail current of the ring |
| ring mirror, pfet side | nfet copy 128/1, pfet diode 320/1 and 28 outputs 320/1 on vsp | the same current on the other side |
| bank | the first round's V10 | bottom band below 500 MHz at ff |

Its probe curves (MHz at vc_lo - 50 mV, vc_lo, vc_ml, vc_mid, vc_mh, vc_hi, vc_hi + 50 mV):

| Corner, band, temperature | Frequencies | Local gains (MHz/V) |
|---|---|---|
| tt, 10, -40 C | 563.5, 615.8, 733.9, 760.6, 785.3, 842.2, 851.6 | 1046, 547, 297, 274, 263, 188 |
| tt, 10, 105 C | 650.9, 679.6, 751.3, 777.6, 799.3, 847.8, 858.3 | 576, 332, 292, 241, 225, 209 |
| ss_hot, 15, -40 C | 701.8, 753.3, 943.7, 976.3, 1007.0, 1063.3, 1073.9 | 1030, 928, 381, 360, 274, 212 |
| ss_hot, 15, 105 C | 821.6, 867.4, 977.1, 1008.3, 1035.7, 1089.7, 1101.2 | 916, 534, 366, 320, 263, 230 |
| ss_hot, 11, -40 C | 421.3, 454.0, 603.4, 629.0, 648.7, 691.9, 701.4 | 653, 728, 299, 230, 211, 189 |
| ss_hot, 11, 105 C | 536.8, 568.7, 643.1, 667.2, 686.9, 727.7, 737.0 | 637, 362, 282, 231, 199, 186 |
| ff_cold, 0, -40 C | 422.8, 453.8, 519.7, 540.4, 559.9, 602.9, 611.5 | 622, 290, 219, 207, 190, 171 |
| ff_cold, 0, 105 C | 466.0, 479.1, 521.5, 536.8, 552.2, 586.6, 593.3 | 264, 187, 162, 163, 152, 133 |

Band hold with `signoff sim signoff/pll.toml bandhold --corner C --out build/bh-C15-C`, with C15 in
place of `ip/pll_vco.spice` in the working tree (schematic ring, bias, filter and buffers, drawn
pump), tt and ss_hot side by side and then ff_cold, 4.8 to 6.4 minutes each. Each entry is the band
and trim stored, and the margin at the other end.

| Corner | 500 MHz cold | 500 MHz hot | 600 MHz cold | 600 MHz hot | 700 MHz cold | 700 MHz hot | 800 MHz cold | 800 MHz hot |
|---|---|---|---|---|---|---|---|---|
| tt | 4/4, 9.42% | 4/4, 3.84% | 7/3, 8.80% | 7/3, 4.62% | 9/3, 10.01% | 9/4, 10.82% | 11/4, 5.96% | 10/4, 4.98% |
| ss_hot | 9/3, 3.93% | 8/3, -0.29% | 11/2, 4.96% | 10/3, 5.20% | 12/4, 10.41% | 12/3, -1.03% | 13/4, 10.48% | 13/3, 5.98% |
| ff_cold | 0/3, 4.26% | 0/4, 9.40% | 2/3, 8.59% | 2/4, 11.07% | 5/3, 9.47% | 5/5, 12.75% | 7/3, 7.73% | 7/5, 11.14% |

| Corner | band_hold_margin_pct | Bandwidth at the other end | Least phase margin at the other end |
|---|---|---|---|
| tt | 3.84 | 1.79 to 5.27 MHz, 2 of 20 codes outside (700 MHz kept cold in band 9 trim 2, 1.79 MHz; kept hot in band 9 trim 5, 5.27 MHz) | 54.62 deg |
| ss_hot | -1.03 | 2.35 to 5.77 MHz, 2 of 15 outside (500 MHz kept cold in band 9 trim 3, 5.50 MHz; 700 MHz kept cold in band 12 trim 5, 5.77 MHz), 4 codes out of reach | 48.75 deg |
| ff_cold | 4.26 | 1.55 to 4.93 MHz, 2 of 11 outside (800 MHz kept cold in band 7 trims 3 and 4, 1.55 and 1.85 MHz), 1 code out of reach | 50.45 deg |

The other-end bandwidth spans 1.55 to 5.77 MHz at these three corners, against 1.40 to 7.14 MHz for
the committed ring in the record of the loop rows at the other temperature end. The phase margin at
the other end falls below 50 deg at ss_hot on the same two codes that leave 5 MHz (49.85 and
48.75 deg).

The `bands` bench on C15 (`signoff sim signoff/pll.toml bands --corner C --out build/bands-C15-C`,
both temperature ends in one command, about 4 minutes each):

| Corner, temperature | Top (MHz) | Bottom (MHz) | Overlap (%) | Kvco near 800 MHz (MHz/V) | Oscillator power (mW) |
|---|---|---|---|---|---|
| ss_hot, -40 C | 1064.49 | 208.46 | 67.19 | 308.5 | 5.916 |
| ss_hot, 105 C | 1090.76 | 265.20 | 53.67 | 284.0 | 5.827 |
| ff_cold, -40 C | 1679.05 | 453.01 | 63.19 | 270.5 | 7.320 |
| ff_cold, 105 C | 1550.22 | 478.69 | 51.65 | 214.8 | 7.090 |

The `bands` bench was not run at tt, and not on C18.

## The best candidate, C18

C18 is C15 with the lvt twin of the core at 14 um, which makes the reference fall about 1.5% more
from -40 to 105 C. Its netlist is `build/probe/cand/C18.spice` in the working tree, not committed.
Band hold with `signoff sim build/probe/c18/pll.toml bandhold --corner C --out build/bh-C18-C`, a
local copy of `signoff/pll.toml` whose schematics are the committed cells with C18 as `pll_vco`,
ss_hot alone (7.9 minutes, beside the `bands` runs of C15) and then tt and ff_cold side by side
(4.8 and 5.2 minutes).

| Corner | 500 MHz cold | 500 MHz hot | 600 MHz cold | 600 MHz hot | 700 MHz cold | 700 MHz hot | 800 MHz cold | 800 MHz hot |
|---|---|---|---|---|---|---|---|---|
| tt | 5/3, 7.21% | 4/4, 7.91% | 7/3, 11.29% | 7/3, 9.83% | 9/3, 9.76% | 9/4, 9.04% | 11/3, 11.46% | 11/3, 12.15% |
| ss_hot | 9/3, 7.80% | 8/4, 5.07% | 11/3, 8.85% | 10/3, 3.32% | 12/3, 12.19% | 12/3, 7.18% | 13/3, 8.54% | 13/3, 4.23% |
| ff_cold | 0/3, 7.39% | 0/3, 12.23% | 3/3, 8.93% | 3/4, 12.89% | 5/3, 7.33% | 5/4, 10.78% | 7/4, 5.68% | 8/4, 9.28% |

| Corner | band_hold_margin_pct | Bandwidth at the other end | Least phase margin at the other end |
|---|---|---|---|
| tt | 7.21 | 2.09 to 5.48 MHz, 1 of 14 codes outside (600 MHz kept hot in band 7 trim 4, 5.48 MHz at 346 MHz/V) | 54.09 deg |
| ss_hot | 3.32 | 2.74 to 4.69 MHz, none of 12 outside | 52.95 deg |
| ff_cold | 5.68 | 1.77 to 4.42 MHz, 1 of 12 outside (800 MHz kept hot in band 7 trim 4, 1.77 MHz at 140 MHz/V) | 51.30 deg |

No code failed calibration and none was out of reach at the other end.

The `latch` bench (`signoff sim build/probe/c18/pll.toml latch --corner C --out build/latch-C18-C`)
gave ring_start = 1 at tt, ss_hot and ff_cold, each at -40 and 105 C, with 29, 20 and 41 cycles in
its window at 105 C.

The `drift` bench (`signoff sim build/probe/c18/pll.toml drift --corner ss_hot --out
build/drift-C18-ss_hot`, 7 minutes) missed bank_drift. Held near 800 MHz with vctrl fixed, C18 ran
1.15% slow at -40 C (band 14 at 0.846 V) and 1.18% slow at 105 C (band 14 at 0.717 V) by its
start-up figure, with a change of -0.41% and -0.45% by its second figure, against at most 0.05%.
The committed ring holds this row. The cause was not found in the time. A likely one is the slow
settling of the oscillator's own reference and of its large ring mirrors after power-up, which the
committed ring does not have.

Its probe points (MHz at vc_ml, vc_mid and vc_hi, with vc_lo added at ff):

| Corner, band | -40 C | 105 C | Drift |
|---|---|---|---|
| tt, 10 | 713.6, 744.9, 825.9 | 729.3, 754.6, 828.9 | +2.2%, +1.3%, +0.4% |
| ss_hot, 15 | 923.2, 957.4, 1047.4 | 945.4, 981.1, 1070.6 | +2.4%, +2.5%, +2.2% |
| ss_hot, 11 | 589.8, 613.3, 679.8 | 622.2, 646.0, 713.3 | +5.5%, +5.3%, +4.9% |
| ff_cold, 0 | 440.9, 506.1, 527.0, 590.1 | 463.6, 506.9, 522.6, 573.7 | +5.1%, +0.2%, -0.8%, -2.8% |

Against the aims, C18 meets band_hold at the three locked corners, the top band at ss, the bottom
band at ff, the gain ratio on the probed points from vc_ml to vc_hi and ring start. It misses a
drift of one sign within 4% (two signs at vc_mid, +5.3% in band 11 at ss), the other-end bandwidth
on one code at tt and one at ff_cold, and bank_drift at ss_hot (1.18% against 0.05%). Kvco, overlap, the gain above vc_hi and the drift below vc_ml were
not measured on it; on C15 the `bands` bench gave 215 to 309 MHz/V and an overlap of at least
51.65%.

## Not run

The `latch` and `drift` benches were run on C18 alone, and `drift` at ss_hot alone. Nothing was
run at the passive crossings, on mismatch samples or on any extracted netlist. The `loop`, `blocks`
and `phases` benches were not run. The trims in the band-hold runs come from the committed calibration constants
and the committed pump and filter, which were set for the committed ring's gain.

## What the next attempt needs

C18 is the starting point. It needs a drift of one sign, which asks for about 1 to 2% less rise at
ss in the middle bands or the same more at ff, a cause and a cure for its 1.18% bank drift at
ss_hot, and then `bands`, `drift` at the other corners and the passive crossings measured on it.

The ring's starving mirrors need headroom at ss and -40 C, so that the ring draws the reference
current at every corner. A cascode-free way is a lower ring current (a smaller bank and ring, which
the top band at ss allows with C15's margin of 143 MHz), or regulated rails in place of the mirrors.
The control pair needs its vctrl-side tail in saturation down to vc_lo - 50 mV at ss and -40 C, for
example with the tails on a lower-drop device or with the window's bottom left to the floor alone.
The growth of the ss drift with the band's capacitance is not explained yet.
