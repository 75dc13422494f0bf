# An nfet thermometer decode on the raw msbs lost the top segments

A decode of nfet series and parallel paths on the raw bits fine[8:5], from each segment's drain to
the mirror input, needs no inverters. The paths sit above vdac, which reaches 0.79 V at code 511
and tt, so a switch three deep had its source near 1.1 V with the body at ground and 0.7 V of gate
drive. At code 511 the shared nodes rose to 0.91, 1.11 and 1.80 V, segments 13 to 15 stayed off,
and the dac fell by 30 steps at codes 416, 448 and 480. Low-threshold nfets with wider shared
switches did not leave margin at ss and 1.71 V either.

The decode is now a pfet network on the inverted msbs, whose gates sit at ground while the paths
sit above 1 V, behind the cascode that also sets the segment drains' level.
