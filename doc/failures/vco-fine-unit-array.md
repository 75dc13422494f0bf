# A fine dac drawn as unit devices made every ring bench slow

The first fine control of the ring built its nine-bit dac from 543 identical pfets of 0.7/10 um (a
32-unit diode, five binary legs of 1 to 16 units and fifteen thermometer segments of 32 units), with
one inverting decode gate for each segment. The cell held 823 devices, and every drawn unit is a
separate device in the extracted netlist that the benches simulate (Magic extracts each finger of a
multi-finger device on its own as well). The band-15 deck of ring, eight phase buffers and loads took
73.7 s in ngspice on one thread at tt with that cell, against 22.7 s with its unit groups merged into
one device each, and the ring benches set most of the sign-off's time.

Merging the units is not a fix by itself. The kit's pfet model carries a strong narrow-width term, so
a 0.7 um device gives far more current per micron than a 22.4 um one (about 1.8 times at 10 um
length near the dac's bias). With the groups merged, the top band moved from 1391 to 1449 MHz and
the step from code 31 to 32 went negative (vdac fell from 0.5952 to 0.5932 V at tt). Devices wider
than 100 um (the fine output at 171.2 um and the standing sink at 192 um) also fall outside the
model's bins.

The second form (`doc/runs/2026-12-25-fine-control.md`) builds the dac from few devices whose ratios do not rest on the width term. Every thermometer
segment, the diode and the binary segment are one pfet of 40/10 um each. The binary segment feeds a
saturated split of lvt pfets of 8, 16, 32, 64 and 2 x 64 um plus an 8 um unit that is always dumped,
all 8 um long and at least 8 um wide, where the width term is flat to about 2%. The thermometer decode is a pfet
series-parallel network on the inverted msbs, and the wide sinks are split into two equal halves.
The fine control has 96 devices and the band-15 deck runs in 5.8 s (35.3 s with the unit array,
same deck and host).
