# Drift monitor trips 20 mV off its tap

Each comparator was first a five-transistor stage with an inverter on its output. The stage's
gain was about 30, and the inverter switched 0.4 to 0.5 V away from the level where both sides
of the pair carry equal current, so the high comparator tripped 21 mV above its tap in a DC sweep
at tt. A second stage of a long triode nfet against a copy of the mirror pfet then stuck: the
nfet (0.42/20, gate on vdda) carried about 11 uA in triode against 1.2 uA from the pfet, and the
low output never rose.

The second stage is now a pfet of the mirror's own w/l against a unit sink from a small bias (a
long pfet into a weak-inversion nfet diode), and the tails are two units of the same nfet, so the
second stage switches where the pair is balanced. At tt both comparators trip within 1.5 mV of
their ladder ratios in DC.
