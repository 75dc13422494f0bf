# 500 MHz fell below the bandwidth floor at ff_cold_rc_high with K0 = 76

With the drawn detector and pump and K0 = 76, the blocks bench at the crossing ff_cold_rc_high (ff transistors at 1.89 V and -40 C, high resistors and MIM) gave 1.619 MHz of closed-loop bandwidth for N = 5, below the 2 MHz floor. The other rates there gave 2.301 to 3.395 MHz. With K0 = 101 and the schematic pair the same rate gave 2.03 MHz.

Calibration keeps band 4 for 500 MHz, and this band gives 464.9 MHz at vc_ml, 499.5 MHz at vc_mh and 517.5 MHz at vc_hi. The loop therefore locks at about vc_mh, where the band flattens and the oscillator's gain is 105.7 MHz/V, while the gain count between vc_ml and vc_mh (dcount 17) reflects about 182 MHz/V. The trim law sets trim 3 from that count (trim 5 with K0 = 101), so the loop gain at the lock point is well under what the count suggests. The drawn pump's pulse gain of 1.22 does not make up for the lower K0.

A later run with the wider buffer nfet gave 1.630 MHz at N = 6 and 1.453 MHz at N = 7 there, with the loop at 0.99 and 1.03 V where the oscillator gain is 128 to 132 MHz/V against 250 to 300 MHz/V near vc_ml (model, on the parameter file of that run).

Fix: the band search counts the code above at vc_ml and keeps it when it reaches the target there, in the logic and the model together, so the loop settles between vc_ml and vc_mid, below the flat top of the curve. At ff_cold_rc_high the blocks bench then gave 3.716, 3.643, 3.336 and 3.485 MHz for N = 5 to 8 (run record "Band choice at vc_ml").
