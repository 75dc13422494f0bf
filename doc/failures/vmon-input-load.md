# Drift monitor's load and kick on vctrl

With a 50 kohm resistor as the low pair's tail, the low pair's current grew with vctrl and its lvt
input device ran in triode above about 0.9 V. The monitor loaded vctrl with 105 fF between the two
windows (AC: 63 to 138 fF), 6% of the filter's C2. A tail of two current-source units brought that
to 46 fF, but the long narrow lvt mirror (0.64/4) still left its diode node at 0.66 V with vctrl
near vc_hi, so the input device stayed in triode there. At the high trip, whose hysteresis switch
pulls the low tap down by 8 mV, it passed a 0.49 fC kick to vctrl (0.28 mV over C2).

The mirrors are now 4/4, so the diode node stays near 1.05 V and the input device stays in
saturation up to vc_hi. That alone cut the kick at the high trip to 0.10 fC at tt. The pairs were
then cut from 12 and 9 um2 to 8 and 6 um2 (16/0.5 lvt and 12/0.5), which took the load from 45 to
32 fF for 0.4 to 0.5 mV more sigma. Over every corner and temperature end the load is 32 to
34 fF and the largest kick 0.16 fC (0.09 mV over C2).
