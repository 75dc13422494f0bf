# Binary legs of scaled width stepped backwards

The dac's binary legs were first drawn as single pfets of 0.5, 1, 2, 4 and 8 um (length 4 um) beside
segments of one 16 um pfet. At tt in band 15 the steps at 15 to 16, 31 to 32, 255 to 256 and 479 to 480
were -0.41, -0.49, -0.43 and -0.36% while the steps 0 to 1 and 510 to 511 were +0.21 and +0.16%. The
narrow legs carry more current for their width than the wide segments (the kit's model shifts the
threshold with width), so the segment that replaces 31 units of legs is worth fewer than 32 of them.

Every leg, segment and reference diode was then built from one unit pfet (0.7 by 10 um) repeated, so
the code's weights are exact in the schematic and the layout matches the netlist unit for unit. The
development deck is about four times slower for the 543 units.
