# A linear ring drifted the other way at ss

A ring starved on the pfet side by a mirror from a V-to-I stage (an lvt control nfet over a short
res_high_po, a floor nfet with its gate at vdda and a floor resistor, 24 mirror outputs into the
ring's starved node) reached 1039 MHz in band 15 at vc_hi at ss, 1.71 V, -40 C with 10 fF of wire on
every node, and 469 MHz in band 0 at vc_lo at ff, 1.89 V, -40 C. The band hold bench gave 5.83% at
tt and 0.93% at ff_cold, but -2.71% at ss_hot, with misses both for rates calibrated cold (500 MHz
in band 11) and for rates calibrated hot (700 MHz in band 12, 800 MHz in band 13).

The cause is that the ring's drift from -40 to 105 C changes sign with the process. At ss the
window's middle (vc_ml 0.72 V, vc_mid 0.80 V) lies just above the lvt control device's threshold, so
its current rises with temperature and the ring runs 9% faster hot. At ff the device is well above
threshold and the floor nfet's mobility dominates, so the ring runs 4% slower hot. A floor chosen to
cancel one corner doubles the drift at the other: without the floor resistor the drift was +5 to
+9% at ss and -6 to -8% at ff. Each band spans 25 to 30% of its rate from vc_lo to vc_hi, and 9% of
drift with a rate anywhere between vc_ml and vc_mid leaves no margin at ss.

The fix is not made, and the committed ring is unchanged. The next candidate should take its
control and floor currents from one resistor-defined current, whose temperature and process
dependence is set by the resistor alone, so that the drift keeps one sign and a small size at every
corner. The candidates and their figures are in the run record of the linear ring attempts.
