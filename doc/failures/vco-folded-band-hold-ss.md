# Folded ring alone loses band hold at ss

The folded layout (`doc/runs/2026-12-25-folded-ring.md`) runs the unchanged ring about 13% faster,
since each node carries 23 fF of wire in place of 56 fF. At ss, 1.71 V the calibration at 105 C
then stores 800 MHz in band 14 and 700 MHz in band 13, one band lower than on the long-row layout,
because those bands now reach the rates hot. The ring at ss is 8 to 12% slower at -40 C than at
105 C at a fixed control, so neither band reaches its rate cold: `signoff sim signoff/pll.toml
bandhold --corner ss_hot` gives band_hold -0.41% (800 MHz, band 14, trim 4) and -0.15% (700 MHz,
band 13), against 1.64% met on the long-row layout, and vmon_no_trip is not measured there since
those codes have no lock point cold.

The layout is therefore kept off the main line until the fine control is in the ring, which gives
each stored band the reach over temperature that the band step alone cannot.
