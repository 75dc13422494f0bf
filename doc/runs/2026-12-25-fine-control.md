# Fine control runs

Two forms of the ring's nine-bit fine control were built as schematics, neither of them on the main
line. Both add a current to the starved node vsn: a dac into the mirror input vdac, a res_xhigh_po
of 0.35 x 300 um shorted under hold, a 20/18 MOS gate capacitor, and the output sink xmfine. A
standing sink xmbase from the same reference (an lvt copy of the starving device at the window's
centre vcen, beside a long regular nfet on vdda) carries most of the ring current, and xfb returns a
share of the dac current to the reference. The port list is `vctrl vcen band0..band3 fine0..fine8
hold n0..n7 vdda vssa`. Every figure is from schematic decks with 25 fF of wire on each ring node,
the phase buffers and their mux loads, run one corner at a time on three or two pinned cores.

| Form | Commit | DAC | Cell devices | Band-15 deck, tt, one thread |
|---|---|---|---|---|
| first | fa3a862 | 543 unit pfets of 0.7/10 um, one decode gate a segment | 823 | 41.4 s (73.7 s beside other runs) |
| second | d021f1a | fifteen 40/10 um segments, a binary segment split by lvt pfets of 8 to 128 um, a series-parallel decode | 232 | 5.8 s |

## First form, ring resized for the folded wire

Ring pfet 11 um, nfet 18 um, latch 5.5 and 6.9 um, xmctl lvt 10/0.35, band 15 at vc_ml with the
fine code at 256 unless noted (`bench/dev/fine.py` of fa3a862).

| Corner | Step 0 to 1 | Step 255 to 256 | Step 510 to 511 | Reach down, up | Reach needed |
|---|---|---|---|---|---|
| tt, 27 C | 0.277% | 0.123% | 0.056% | 34.5%, 26.2% | about 15% |
| ss 1.71 V, -40 C | 0.269% | 0.138% | 0.071% | 38.7%, 30.2% | 24.7% |
| ss 1.71 V, 105 C | 0.260% | 0.129% | 0.074% | 35.2%, 29.5% | 24.7% |
| ff 1.89 V, -40 C | 0.292% | 0.114% | 0.043% | 33.6%, 23.2% | 14.4% |
| ff 1.89 V, 105 C | 0.195% | 0.089% | 0.041% | 30.3%, 21.3% | 14.4% |

The ring's change from -40 to 105 C at a fixed control (d) is +3.4% at tt, +12.0% at ss and -4.6%
at ff. Band 15 at vc_hi at ss reaches 960.6 MHz at -40 C and 1022.4 MHz at 105 C, and at vc_ml
796.9 MHz at -40 C, 0.4% short of 800 MHz. Band 0 at vc_ml at ff gives 456.7 and 454.2 MHz. The
supply draws 4.93 mW at tt with the code at 256, 2.65 mW at code 0 and 7.2 mW at code 511. With
hold low a step takes 12.2 to 20.3 us from 10 to 90% at tt, but 0 to 1 takes 9.0 us at ff, -40 C.
With hold high 255 to 256 settles in 0.10 to 0.33 us, and the steps out of code 0 take 0.7 us or
more, since code 0 leaves no current in the mirror input. Twenty mismatch samples at tt moved each
step by 0.86 to 1.18 of its nominal size.

## Second form

`bench/dev/dac.py` of d021f1a, band 8 at vc_ml, hold high.

| Step | tt, 27 C | ff 1.89 V, -40 C | ss 1.71 V, -40 C |
|---|---|---|---|
| 0 to 1 | 0.235% | 0.259% | 0.254% |
| 31 to 32 | 0.188% | 0.190% | 0.206% |
| 255 to 256 | 0.121% | 0.115% | 0.138% |
| 351 to 352 | 0.096% | 0.090% | 0.099% |
| 479 to 480 | 0.068% | 0.053% | 0.067% |
| 510 to 511 | 0.080% | 0.062% | 0.085% |
| reach at 0 and 511 | -32.4%, +29.7% | -33.3%, +27.3% | -36.6%, +33.2% |

Twenty mismatch samples at tt, taken as dac currents at every code from operating points and scaled
by the nominal ring's sensitivity, are monotonic at every code, with each step 0.71 to 1.38 of its
nominal size. One direct ring run of the worst sample gave 0.0952% where 0.0975% was predicted.
With hold low the code 0 to 511 takes 16.7 us from 10 to 90%; with hold high a one-code carry
overshoots and stays outside 10% of its step for 0.43 us.

## Second form with the standing current on its own reference

Commit 4ae1c80 gives xpbase a reference copy of its own that xfb does not reach, widens xfb from
0.42 to 1.15 um and narrows xmfine, so the unit grows with the code (235 devices in the cell).

| Step | tt, 27 C | ff 1.89 V, -40 C | ss 1.71 V, -40 C |
|---|---|---|---|
| 0 to 1 | 0.130% | 0.135% | 0.149% |
| 31 to 32 | 0.119% | 0.119% | 0.136% |
| 255 to 256 | 0.123% | 0.124% | 0.130% |
| 351 to 352 | 0.120% | 0.116% | 0.116% |
| 479 to 480 | 0.092% | 0.061% | 0.095% |
| 510 to 511 | 0.098% | 0.065% | 0.119% |
| reach at 0 and 511 | -25.8%, +38.2% | -25.9%, +33.2% | -29.3%, +40.0% |

The thermometer boundary at 479 to 480 stays just under 0.1% at tt and ss, and at ff, -40 C the
ring gains less frequency per microampere near 4 mA, so the top codes fall to 0.06%. Mismatch and
the other temperature ends were not run on it.

## What is not met

- Steps under 0.1% above about code 340 at every corner run in the first two forms, because the
  standing current follows the code, and under 0.1% at 479 to 480 at every corner and above about
  code 416 at ff, -40 C in the third (`doc/failures/vco-fine-step-profile.md`,
  `doc/failures/vco-fine-ring-saturation.md`).
- Settling under hold near code 0 (first form) and after a one-code carry (second form)
  (`doc/failures/vco-fine-hold-settling.md`).
- The second form is not drawn. The first form was drawn beside the folded ring with LVS and both
  DRC decks clean at 277.9 x 444.1 um, mostly dac units (`doc/failures/vco-layout-fine-rows.md`).
  With its interim sizes the extracted cell gave 739.5 MHz in band 15 at vc_hi at ss, 1.71 V, -40 C.
