# Phase buffer: rising against falling delay moves in opposite directions at the process ends

The drawn buffer, one inverter with a 6.2 um pfet and a 3 um nfet on a ring node, gives 12.33 ps at tt, 4.78 ps at ss_hot and 19.49 ps at ff_cold between its rising and falling delays (extracted, `signoff run signoff/buf.toml`), against at most 2 ps. The rising output is the slower edge at every corner.

The ring node edges take 110 to 135 ps from 20 to 80% of the supply, about twice the buffer's own delay, so the delay difference is mostly the distance of the inverter's switching point from half the supply, crossed at the ring's slope. That switching point moves with the relative strength of the two devices, which is not the same at ss, 1.71 V, 105 C as at ff, 1.89 V, -40 C. With ideal 200 ps ramps instead of the ring stage, the difference between the two ends is the same 12 to 15 ps, so the spread comes from the inverter and not from the edge model. A wider pfet moves every corner down by the same order, so one width can only centre the spread: 8.8 um gives 1.65, -6.66 and 7.46 ps (rising minus falling, schematic).

A 0.35 um long lvt pfet with a 0.18 um long nfet tracks across the corners (-1.69, 0.39 and -0.68 ps on the schematic), but its gate area is 2.1 times that of the drawn output stage, so the ring's top band at ss, 105 C and vc_hi falls from 813 to 728 MHz, and the rising output edge becomes 5 to 25% slower. It was not taken. The row stays open with the drawn sizes (doc/runs/2026-12-23-buf-layout.md).
