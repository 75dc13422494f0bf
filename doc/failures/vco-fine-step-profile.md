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
