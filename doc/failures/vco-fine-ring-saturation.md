# The fine steps shrank fivefold across the code

With the standing and fine currents sized so that band 15 reaches 800 MHz at vc_ml at ss, 1.71 V,
-40 C, the same currents at tt drive the ring out of its starved range. In band 15 at vc_ml and tt
the steps were 0.28% at code 0, 0.12% at 255 to 256 and 0.06% at 510 to 511 (ring nfets 18 um, sinks
0.3 um long, feedback share 0.03), and 0.25, 0.11 and 0.04% with ring nfets of 13 um. The supply
power rose from 2.6 to 4.9 and 7.2 mW over the code while the frequency rose from 778 to 1188 and
1499 MHz. The starved node fell from 0.51 to 0.16 V, the standing and fine sinks left saturation, and
the ring's own nfets took over, so the frequency grew only as about the 0.6 power of the current at
mid-range and less above it. Stronger feedback in the dac (loop gain 0.31 to 0.47 at the top code)
moved the top step from 0.04 to 0.06% only.

The cause is the spread of the ring current at the window's centre: ss at -40 C needs about 1.5
times the current that tt needs for the same speed, and the dac steps are sized for the ring's gain
at low current. The fix is not made. The sinks need a saturation voltage well under 0.15 V at the
top code at ff (lvt devices or much wider ones), and the ring needs a current range at vc_ml that
keeps the starved node above about 0.3 V at every corner, or a reference with less spread between
ss and ff than the present 2.1 times.
