# The binary segment sat at a different drain level from the thermometer segments

A 40/10 um segment pfet still moves its current by about 2% a volt of drain at the dac's bias. The
binary segment drives the split, whose source sat at 1.29 V with the split's gates on the standing
mirror input (vbn, 0.71 V), while each thermometer segment's drain sat near vdac, 0.6 V at code 32.
The binary segment then gave 1.4% less than segment 1, and the step from code 31 to 32 was 1.22
mean steps against 0.82 at code 0 to 1.

A cascode on vbn under the thermometer decode brought its drains to the split's level but took
the headroom at the top codes. It reached 1.43 V with fifteen segments on, the decode above it 1.6
V, and the top segments left saturation (the step from 479 to 480 fell to -22 mean steps with one 96
um cascode, and to -8 with two at 1 um length).

The split and the cascode now take their gates from the segment diode's own gate (vbp, about 0.47
V), so both sources sit near 1.05 to 1.2 V. The cascode is two 96/1 um lvt pfets, and the steps at
the thermometer boundaries follow the code's own growth (0.86 to 1.08 mean steps at tt, 479 to 480
at 0.97).

A first split of 2 um unit width showed the narrow-width term (0 to 1 at 1.22 and 15 to 16 at 0.62
mean steps). The unit width is now 8 um.

At ss, 1.71 V and -40 C the first steering switches (regular nfets of 0.42 um from each leg to
vdac) could not carry their leg with vdac at 0.8 V and about 0.9 V of gate drive less the body
effect. The legs' drains rose to the split's source (1.47 V at code 511), the split left saturation,
and the binary steps went negative above code 170. The switches to vdac are now lvt nfets of 1 to 4
um, scaled with the leg.

With minimum-length regular pfets in the thermometer decode, each off segment's drain sits at vdda
and leaks through its switches. At ff, 1.89 V and 105 C the dac carried 0.54 uA at code 0 (more
than one step) and the step from code 31 to 32 fell to 0.37 mean steps. The decode is now hvt
pfets (0.0014 uA at code 0, 31 to 32 at 0.78 mean steps), twice as wide as first drawn so that the
top segment keeps its headroom at ss and -40 C (479 to 480 at 0.82 mean steps, 0.47 at the first
width).
