# A starved ring on an lvt reference drifted 31% at ss

With the ring starved hard (node near 0.35 V) by xmctl and a dac whose reference was only the lvt
copy at the window's centre, band 15 at vc_ml ran from 659 MHz at -40 C to 862 MHz at 105 C at ss,
1.71 V (+31%), and from 1563 to 1469 MHz at ff, 1.89 V (-6%). At ss the window's centre (0.72 V) lies
just above the lvt threshold, where the current rises steeply with temperature. The reach then needed
(|d| + 2% plus half a band step, about 36% down) asks for steps of at least 0.19%, too close to 0.25%.
Widening the floor nfet (gate at vdda) to 4 um brought ss to +12% and ff to -11%, but left the node
at 0.16 V, so the ring was no longer starved and the fine code lost its reach.

The fix is a mobility device (xrepm, gate at vdda, long) beside the lvt copy in the reference, with
the standing and fine currents both taken from that reference and xmctl carrying a small share. The
mix of the two sets d to about +7% at ss and -4% to -8% at ff.
