# Wider or low-threshold steering gates

Steering gates of 2 um instead of 1 um, or lvt devices of 0.35 um length, were tried to cut the 0.2 V drop across them at 80 uA and the dip of the steered node while both gates are half on. The larger junctions on the steered node added to the jump charge, and the offset at trim 7 went from -12 ps to -23 to -60 ps at tt while the spread between trims 7 and 15 stayed near 50 ps. The gates stay 1 um regular-threshold devices of minimum length.
