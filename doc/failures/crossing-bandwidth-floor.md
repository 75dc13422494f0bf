# 500 MHz fell below the bandwidth floor at ff_cold_rc_high with K0 = 76

With the drawn detector and pump and K0 = 76, the blocks bench at the crossing ff_cold_rc_high (ff transistors at 1.89 V and -40 C, high resistors and MIM) gave 1.619 MHz of closed-loop bandwidth for N = 5, below the 2 MHz floor. The other rates there gave 2.301 to 3.395 MHz. With K0 = 101 and the schematic pair the same rate gave 2.03 MHz.

Calibration keeps band 4 for 500 MHz, and this band gives 464.9 MHz at vc_ml, 499.5 MHz at vc_mh and 517.5 MHz at vc_hi. The loop therefore locks at about vc_mh, where the band flattens and the oscillator's gain is 105.7 MHz/V, while the gain count between vc_ml and vc_mh (dcount 17) reflects about 182 MHz/V. The trim law sets trim 3 from that count (trim 5 with K0 = 101), so the loop gain at the lock point is well under what the count suggests. The drawn pump's pulse gain of 1.22 does not make up for the lower K0.

The fix is not made. A count taken around the lock point instead of across the middle of the window, or more overlap between bands so that 500 MHz is kept nearer vc_mid, would each remove the gap between the counted gain and the gain at lock. Both change the calibration logic and the model together.
