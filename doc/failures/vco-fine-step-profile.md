# Fine steps fell below 0.1% at the top codes

The standing current and every dac segment take their gate from vbp, so both scale with the
segment current, and xfb's feedback into vbp moves them together. One step is then 8 units against
a ring current of k + 8c units (k the standing current in units, c the code), whatever xfb's size.
With the first form's reach this ratio spans about 3 to 1 over the code. The ring at band 8 with
vctrl at the window's centre stepped from 0.234% at code 0 to 0.068% at code 479 at tt (0.247% to
0.079% for the unit array in the same deck), so the steps above about code 340 are under the 0.1%
floor at the nominal corner.

The reach of the first form (-32.5% and +29.8% from code 256 at tt in that deck) is also uneven in
logarithm, so flat steps with that reach would average 0.15% below code 256 and 0.10% above it.
Fixing the profile takes a standing current that does not follow the code (xpbase on a reference
without xfb) with a stronger xfb, or a narrower reach. Neither was tried here.

## Standing current on its own reference

The standing current was then moved to its own copy of the reference (xrepb, xrepmb and the diode
xpr, drawn like xrep, xrepm and xpd), which xfb does not reach, so xmbase no longer follows the code.
xfb was widened from 0.42 to 1.15 um, so the segment current grows to about twice its code-0 value
at code 511 and the fine current rises with the code roughly as c/(1 - bc), close to an exponential.
xmfine was narrowed to about 6 times the mirror input and xpbase widened to 34.7 um to keep the
frequency at code 256 and a reach of at least 25% down. The cell grows from 232 to 235 devices.

The larger segment current showed a short step at the thermometer boundaries whose segments sit
behind three and four decode switches (447 to 448 and 479 to 480, 57% of the neighbouring dac step
at tt), because those drains sit higher by the switches' drop. The decode switches were doubled in
width, which brought the 479 boundary to 80% of its neighbours in the dac current deck.

Ring steps from the development deck (`bench/dev/dac.py steps`, schematic, band 8, vctrl at vc_ml,
hold high, 25 fF a node):

| Step | tt 27 C, first form | tt 27 C | ff 1.89 V -40 C | ss 1.71 V -40 C |
|---|---|---|---|---|
| 0 to 1 | 0.235% | 0.130% | 0.135% | 0.149% |
| 31 to 32 | 0.188% | 0.119% | 0.119% | 0.136% |
| 255 to 256 | 0.121% | 0.123% | 0.124% | 0.130% |
| 351 to 352 | 0.096% | 0.120% | 0.116% | 0.116% |
| 479 to 480 | 0.068% | 0.092% | 0.061% | 0.095% |
| 510 to 511 | 0.080% | 0.098% | 0.065% | 0.119% |
| Reach at 0 | -32.4% | -25.8% | -25.9% | -29.3% |
| Reach at 511 | +29.7% | +38.2% | +33.2% | +40.0% |
| Code 256 | 457.4 MHz | 454.7 MHz | 689.4 MHz | 272.5 MHz |

At tt and ss the profile is now within about 0.09% to 0.15%, so only the thermometer boundary at 479
and the last few codes at tt, and the 479 boundary at ss, fall below the 0.1% floor. At ff cold the
steps fall from 0.10% at code 416 to 0.06% at the top. The dac current there still grows with the
code (its step doubles between codes 256 and 511 in the dac current deck), so the shortfall is the
ring itself, whose frequency gains less from each added microampere near 4 mA. The floor at ff needs
either a smaller fine current at the top of the code at that corner or a ring that does not saturate
there.

The slew deck (`bench/dev/dac.py slew tt 27`) gives nearly the first form's times at tt. The 90%
point of a one-code step is 2.7 us up and 6.4 us down (first form 2.5 and 5.1 us), a full-scale step
up settles to 1% in 34 us (35 us), and under hold every step settles within 0.5 us as before. The
mismatch mode and the slew deck at other corners were not run on this form.
