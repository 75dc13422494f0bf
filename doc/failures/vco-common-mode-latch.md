# Ring held the common-mode latched state

With cross-coupled nfets of 0.75 um against 4 um ring pfets, the ring started from the state with both nodes of every pair equal (11, 00, 11, 00) stayed there at every corner, with the high nodes at 1.6 V and the low nodes at 0.43 V. The ring pfet won the fight against the starved latch nfet on each high node, so the state was self-consistent. The latch nfet was widened to 3.75 um against a 6 um ring pfet (latch pfet at half the ring pfet), and the ring now leaves that state within a few cycles at tt, ss 1.71 V -40 C and ff 1.89 V 105 C.
