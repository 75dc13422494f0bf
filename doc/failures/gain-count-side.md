# Gain counted on the wrong side of vc_mid

## What failed

The blocks bench at ff_cold gave 2.991 to 7.133 MHz of loop bandwidth over the codes the logic can
store, against the specification's 2 to 5 MHz. The high figures came from 800 MHz in band 9 with
trim 7 or 8.

## Cause

Calibration chose the side of the gain count from the band search. The searched band had its gain
counted between vc_mid and vc_mh, and the code above it between vc_ml and vc_mid. At ff_cold band 9
runs a fraction of an edge above the target at vc_mid, so its 64-cycle window there reads 64 or 65
edges with the window's phase. Where it read 64, band 9 was the searched band and its gain was
counted above vc_mid (162 to 178 MHz/V), while the loop settles at 0.857 V, below vc_mid, where the
gain is 299 MHz/V. The trim was set for a gain almost half the real one.

## Fix

The chosen band is counted at vc_mid first, over the 512-cycle gain window. A count above 512 means
the band beats the target at vc_mid and locks below it, so vc_ml is counted next and
`dcount = mid - ml`. Otherwise vc_mh is counted and `dcount = mh - mid`. The model
(`model/calibration.py`) and the logic (`rtl/pll_ctrl.sv`, states GAIN_MID and GAIN_SIDE) follow the
same order, and the logic case `gain_side` stores a band whose vc_mid gain count lands one edge either
side of 512. ff_cold 800 MHz now stores trim 4 (doc/runs/2026-12-24-gain-side.md).
