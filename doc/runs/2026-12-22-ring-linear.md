# Ring with a linear tuning curve: attempts

The committed ring keeps its flat-topped tuning curve. None of the rings tried here met the band
hold, the gain shape and the band rows together, so `ip/pll_vco.spice` is unchanged and its 3 fF
wire estimates stay. This record gives every attempt so that the next one can start from the best.
Note that the committed ring itself misses the aim for the oscillator gain at 800 MHz at ss, since
the record of the ring's bank hold devices gives 548.7 MHz/V at -40 C against at most 450 MHz/V.

## How the candidates were run

Every candidate is a copy of the cell set of commit aa8d0a9 with only `pll_vco` changed, run from
schematic netlists through a local configuration of kind models (the locked corners tt, ss_hot and
ff_cold, each at -40 and 105 C in its own decks, the same cells, kit and options as the sign-off
configuration). The configuration and the script that wrote the variants stayed under `build/` and
are not committed. Two benches were used.

- A probe that runs the band deck of the `bands` bench (bias ladder, ring, eight buffers and their
  mux loads, vctrl held through 1 kohm) on a few bands at the seven control voltages of the `tuning`
  bench: vc_lo - 50 mV, vc_lo, vc_ml, vc_mid, vc_mh, vc_hi and vc_hi + 50 mV. It prints the
  frequencies, the local gains between neighbouring points and the ratio of the highest to the lowest
  gain from vc_ml to vc_hi + 50 mV.
- The `bandhold` bench itself (`python3 bench/bandhold.py`), on the best candidate only.

Each probe took 30 s to 3 min, and each band hold run about 2 min, with at most four ngspice runs
at a time. The `bands`, `tuning`, `latch`, `drift` and `phases` benches were not run on any
candidate, and the loop and blocks benches were not run either.

## Attempts

Every candidate carries 10 fF of wire on each ring node in place of 3 fF (see the floorplan estimate
below). "Top at ss" is band 15 at vc_hi at ss_hot's process, supply and passives, at -40 and at
105 C. "Bottom at ff" is band 0 at vc_lo at ff_cold, -40 C. "Gain ratio" is the ratio defined above,
over the probed bands and both temperatures. "Drift" is the frequency change from -40 to 105 C at
vc_mid on the probed bands. The row asks for a top of at least 920 MHz, a bottom of at most 500 MHz
and a gain ratio near 2.

| # | Change from the committed ring | Top at ss (MHz) | Bottom at ff (MHz) | Gain ratio | Drift | Band hold |
|---|---|---|---|---|---|---|
| A | ring nfet 3 to 9 um, latch nfet 7.5 um | 756 / 782 | 442 | 2.5 to 3.5 | ss +6.0 to +8.6%, ff -4.5 to -5.5% | not run |
| B | A with ring pfet 12 um, latch 6 / 11.25 um | 884 / 868 | 481 | 1.8 to 2.5 | ss +4.2 to +6.8%, ff -5.5 to -6.7% | not run |
| V1 | pfet side starved by a mirror from a V-to-I stage (lvt nfet 2/0.5 over 54 um of res_high_po), floor from a resistor (31 um) into the mirror's diode | 277 / 369 | not run | 1.04 to 1.13 | tt +28 to +34%, ss +38 to +43% | not run |
| V2 | V1 with a floor nfet 0.42/3 (gate at vdda) in place of the resistor | 223 / 235 | not run | 1.02 to 1.12 | tt -2.1 to +2.2%, ss +3.5 to +7.1% | not run |
| V3 | V2 with three times the reference current | 480 / 473 | not run | 1.14 to 1.22 | tt -4.8 to -8.3%, ss -0.5 to -3.5% | not run |
| V4a | V3 with 24 mirror outputs and a quarter of the degeneration | 699 / 703 | not run | 1.7 to 1.9 | tt -3.0 to -5.5% | not run |
| V4b | V4a with a floor resistor (40 um) beside the floor nfet | 714 / 722 | not run | 1.5 to 1.6 | tt -1.9 to -4.4%, ss +1.3% | not run |
| V5 | V4b with the mirror at 8/0.5 (16 outputs) | 733 / 741 | not run | 1.5 to 1.6 | tt -1.8 to -4.3%, ss +1.4% | not run |
| V5b | V5 with the ring pfet 8, nfet 4, latch 4 / 5 um | 799 / 818 | not run | 1.5 to 1.6 | tt +0.4 to -2.2%, ss +3.0% | not run |
| V6 | V5b with twice the control slope (lvt 36/0.5 over 2.35 um) | 816 / 842 | not run | 2.1 to 2.4 | tt +2.3 to -0.5%, ss +5.3% | not run |
| V7 | V6 with the mirror at 16/0.35 | 844 / 892 | 530 | 2.1 to 2.6 | tt +3.0 to +6.0%, ss +10.5%, ff -1.7 to -5.3% | not run |
| V8 | V7 with a square-law control device (lvt 4/1 over 0.35 um) | 837 / 867 | not run | 2.1 to 2.4 | tt +2.0 to +4.9%, ss +9.8% | not run |
| V9 | V8 with the ring at twice V5b's widths, 24 mirror outputs of 16/0.35, a larger floor | 1102 / 1141 | not run | 1.9 to 2.3 | tt -0.5 to +2.0%, ss +8.6% | not run |
| V9b | V9 with the bank switches halved | 1153 / 1192 | 837 | 1.9 to 2.2 | ss +8.4%, ff -5.9 to -9.6% | not run |
| V10 | V9b with the bank's unit capacitor 3.3 um square (2.47 times the area) and 0.85 um of switch per unit | 1039 / 1080 | 469 | 1.9 to 2.2 | tt -0.1 to +5.3%, ss +9.0%, ff -4.0% | tt 5.83%, ss_hot -2.71%, ff_cold 0.93% |
| V11 | V10 with more degeneration (lvt 24/1 over 1.5 um) | 1040 / 1095 | 479 | 1.9 to 2.3 | ss +9.4 to +14.0%, ff -3.2 to -5.1% | not run |
| V12 | V10 without the floor resistor, floor nfet 0.84/1 | 1039 / 1066 | 453 | 2.1 to 2.3 | ss +5.2 to +8.7%, ff -5.9 to -7.7% | not run |
| V13 | V12 with an lvt floor nfet 0.84/1 | not run | 496 | 1.9 to 2.0 | ss +6.7% (band 12), ff -6.8% | not run |
| V13b | V10 with an lvt floor nfet 0.63/1 | not run | 499 | 1.7 to 2.0 | ss +10.7% (band 12), ff -5.0% | not run |

Overlap, Kvco at 800 MHz from the `bands` bench, ring start and bank drift were measured on no
candidate.

## The best candidate, V10

| Device | Size | Reason |
|---|---|---|
| ring pfet, eight | 16/0.15, source on the starved node vsp | speed at ss with floorplan wire |
| ring nfet, eight | 8/0.15, source on vssa | speed at ss |
| latch pfet and nfet, eight each | 8/0.15 and 10/0.15 | the committed ratio to the ring devices |
| control nfet (lvt) | 6/1, over 0.35 um of res_high_po (w 0.35) | square law offsets the ring's own compression |
| floor nfet | 0.63/1, gate at vdda | floor current with a falling temperature coefficient |
| floor resistor | res_high_po 0.35 x 27 um, from the mirror diode to vssa | floor current with a rising temperature coefficient |
| mirror diode (lvt pfet) | 16/0.35 | low source-gate voltage, so the control nfet keeps its headroom |
| mirror outputs (lvt pfet) | 24 of 16/0.35 into vsp | tail current 24 times the reference |
| bank | unit 3.3 x 3.3 um, binary to 3.3 x 26.4 um; switches 0.85 um per unit | bottom band below 500 MHz at ff against the larger ring |

Band hold with the `bandhold` bench (schematic, 2 simulations side by side):

| Corner | Rate | Band cold | Margin hot (%) | Band hot | Margin cold (%) |
|---|---|---|---|---|---|
| tt | 500 / 600 / 700 / 800 MHz | 6 / 8 / 10 / 11 | 5.83 / 9.53 / 8.55 / 8.06 | 5 / 8 / 10 / 11 | 7.32 / 10.65 / 12.41 / 8.17 |
| ss_hot | 500 / 600 / 700 / 800 MHz | 11 / 12 / 13 / 14 | -2.71 / 4.39 / 7.21 / 7.00 | 9 / 11 / 12 / 13 | 0.56 / 2.51 / -1.65 / -2.24 |
| ff_cold | 500 / 600 / 700 / 800 MHz | 0 / 3 / 5 / 7 | 6.39 / 6.14 / 1.86 / 0.93 | 0 / 3 / 6 / 8 | 6.20 / 9.39 / 7.54 / 6.42 |

Its probe curves (MHz at vc_lo - 50 mV, vc_lo, vc_ml, vc_mid, vc_mh, vc_hi, vc_hi + 50 mV):

| Corner, band, temperature | Frequencies | Local gains (MHz/V) |
|---|---|---|
| tt, 12, -40 C | 727.8, 732.8, 814.0, 856.5, 893.8, 958.7, 969.8 | 100, 376, 472, 414, 301, 221 |
| tt, 12, 105 C | 766.4, 777.5, 851.4, 881.8, 908.5, 957.6, 966.5 | 222, 342, 338, 296, 227, 179 |
| ss_hot, 15, -40 C | 765.8, 768.3, 848.4, 903.2, 953.1, 1039.1, 1054.0 | 50, 390, 641, 584, 419, 298 |
| ss_hot, 15, 105 C | 849.2, 859.5, 945.7, 984.8, 1019.0, 1080.2, 1091.6 | 206, 420, 457, 399, 299, 227 |
| ff_cold, 0, -40 C | 464.4, 469.2, 517.0, 537.7, 555.6, 587.4, 592.7 | 97, 211, 220, 189, 140, 106 |
| ff_cold, 0, 105 C | 461.7, 467.9, 503.1, 516.5, 528.1, 549.8, 553.6 | 125, 155, 141, 123, 96, 76 |

The ring alone drew 5.6 mW at tt, 3.7 to 3.9 mW at ss_hot and 7.7 to 8.3 mW at ff_cold (the
band deck's ring supply at vc_mid), against about 1.5 mW for the committed ring at ss_hot.

## Findings

- A ring starved on one side only behaves as a supply-regulated ring. Its starved node acts as the
  ring's supply, so the current rises faster than the frequency and the curve compresses towards
  the ring's own top speed. V1 to V3, far below that speed, were linear to within 1.2 in gain; every
  candidate fast enough for ss compresses by about 2 from vc_mid to vc_hi + 50 mV.
- The tail mirror left saturation at the top of the window in V6 (tt, -40 C, vctrl 1.202 V: vsp
  1.631 V and the mirror diode's gate at 0.696 V, so 0.17 V across a mirror output with 1.1 V of
  gate drive), and V8 still did (vsp 1.656 V at 1.202 V). The ring needs its starved node within
  0.2 V of vdda at 1.1 GHz, which is the compression above.
- The drift from -40 to 105 C changes sign with the process. At ss the lvt control device sits near
  its threshold (vc_ml is 0.72 V), so its current rises with temperature and the ring runs 9 to 14%
  faster hot. At ff it is well above threshold and the floor nfet's mobility sets the drift, 4 to
  10% slower hot. A floor that cancels one corner doubles the other: V1's resistor floor gave +28 to
  +34% at tt, V2's nfet floor -2 to +2% at tt and +4 to +7% at ss, the mixture of V10 +9% at ss and
  -4% at ff, V12 without the resistor +5 to +9% at ss and -6 to -8% at ff, and V13 with an lvt
  floor +7% and -7%. The ring itself adds to the rise at ss: at a given current its starved node
  settles lower when its thresholds fall, and the same charge per cycle over a smaller swing is a
  higher frequency.
- The band hold at ss_hot misses in both directions for that reason. The band span from vc_lo to
  vc_hi is 25 to 30% of the rate, and 10% of drift with a rate anywhere between vc_ml and vc_mid
  leaves too little of it.
- Speed at ss with 10 fF of wire needs about 2.7 times the committed ring's widths and about 2.5
  times its power, and then the bank must grow by about 2.5 to keep band 0 below 500 MHz at ff.

## Floorplan estimate of the ring's wire

The ring is placed as four stages in a row, folded so that the last stage sits beside the first,
with each node's bank column beside its stage. A node then carries about 15 um of metal to the next
stage's gates, 5 um across to its latch partner, 10 um to its buffer's input and the strap along its
bank column: about 35 um for the committed bank (2.1 um wide, 31.5 um of capacitors in a column)
and about 55 um for V10's (3.3 um wide, 49.5 um), so 65 to 85 um in all. The kit gives 0.085 fF/um to substrate for minimum metal1 (25.8 aF/um2 and
40.6 aF/um of edge) and 0.076 fF/um for metal4 at 0.3 um. With about 0.04 fF/um of coupling to
neighbouring routes, about 0.12 fF/um in all, a node carries 8 fF with the committed bank and 10 fF
with V10's, which is the 10 fF used for every candidate. The committed ring keeps 3 fF, because with 10 fF its top band at ss falls below 800 MHz.

## What the next attempt needs

A drift that does not change sign with the process. Starving both edges from one current that is
itself set by a resistor (the pump's bias already holds I x R within 10% over process and
temperature) would make the frequency follow that current alone. Its control stage then needs
its own headroom at vc_hi + 50 mV at ss, and the two series current sources need a defined split.
