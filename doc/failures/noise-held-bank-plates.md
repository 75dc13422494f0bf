# Held bank plates inflated the ring node's charge swing and noise

The noise bench freezes the ring at points of its cycle by holding every node at its transient voltage with a source of its own, and reads the noise current into ring node n0. The first version held the bottom plates of the bank capacitors as well. An off capacitor then looked like a capacitor to ground, and its hold nfet, which bridges the capacitor, looked like a resistor from n0 to a fixed level. At tt in band 13 the node capacitance at 1 GHz read 184 to 188 fF against 72 to 78 fF without the held plates, so qmax came out at 297 fC, and the hold nfets gave 7% of the white phase noise. In the circuit the hold nfet's noise current runs round the loop it forms with its own capacitor, and only the 5% bottom-plate share reaches ground.

The plates are now left to the circuit in every frozen deck of the ring (the `free` patterns of `bench/noise.py`). qmax fell to 121 fC and Gamma_rms from 0.69 to 0.28 in the same proportion (0.28 x 297 / 121 = 0.69), because the bench measures the phase change per unit of charge and qmax only scales it. The white coefficient fell from 51.3 to 45.8 rad^2 Hz and the flicker coefficient from 2.12e8 to 2.00e8 rad^2 Hz^2.
