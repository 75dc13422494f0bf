# Bandwidth leaves 2 to 5 MHz when the die drifts after calibration

The trim is set from a gain count at the calibration temperature, and the ring's gain at the lock
point then changes with temperature by more than a trim step. At tt, 700 MHz calibrated at -40 C
in band 11 trim 3 locks at 1.074 V at 105 C on the flat top of the curve (124 MHz/V), which gives
1.40 MHz. 800 MHz calibrated at 105 C in band 13 trim 4 locks at 0.778 V at -40 C (543 MHz/V),
which gives 6.38 MHz. At ss_hot the worst is 5.20 MHz (600 MHz, band 13 trim 3 calibrated hot).
The phase margin stays above 50 degrees in every case measured.

The fix belongs to the ring, whose redesign is under way: a tuning curve with no flat top inside
the window and a gain at the lock point that moves less over temperature. A drift monitor that
marks the rates stale and calibrates them again, as the architecture's section "Calibration that
holds" describes, bounds the drift the codes must hold through. The figures are the model's, on
curves measured at the other end (schematic ring, bias and buffers, drawn pump).
