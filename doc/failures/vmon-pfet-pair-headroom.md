# Drift monitor's low pair without headroom

The first low comparator compared vctrl with its tap near 0.31 of vdda on a regular pfet pair
(5/1) with a long triode pfet as the tail, and tied each pair's well to its source. The kit's
regular pfet needs 0.99 V of gate drive at 0.5 uA in that size at tt, 1.13 V at ss and -40 C and
0.84 V at ff and 105 C. At ss and -40 C the pair's common source then sits at 1.66 V for a 1.71 V
supply, so no tail fits above it. At tt the tail was left with 0.26 V, ran near 0.3 uA, and the
comparator took over 200 ns to follow a 0.1 V/us ramp.

An lvt pfet pair leaves enough headroom but has twice the mismatch of the lvt nfet (10.9 against
5.5 mV um a device in the kit's model), so the low comparator now uses an lvt nfet pair, which
needs 0.50 V at ss and -40 C, on a tail of two weak-inversion units that still carries most of its
current with 60 mV across it. The same model put the pfet load of both comparators on lvt
devices, since a regular pfet mirror at 0.5 V of overdrive would leave the high pair's drains
below its common source at ss.
