# Off bank capacitors pumped their own bottom-plate level

Each bank capacitor of the ring was switched to ground by an nfet on its bottom plate, and nothing else touched that plate. With the switch off, the plate followed its ring node through the capacitor, dipped below ground until the switch's junction and channel conducted, and so charged itself up over microseconds while the off capacitance slowly fell. With vctrl held through 1 kohm in band 15 at ss_hot and 105 C, the drift bench on that netlist measured 0.455% from 100 ns to 3 us after start and 0.496% after a change from band 0 (vctrl 0.721 V for 800 MHz). The loop saw this as a slow tail, and any count made soon after a band change read a frequency that was still moving.

A minimum nfet (0.42/0.15) now sits across every capacitor, from the ring node to the bottom plate, with its gate on the band bit, so it conducts only while the switch is off. The off plate then sits at the mean of its own node and swings with it, which keeps the switch drain above ground over the whole cycle. Because the device bridges the capacitor and does not pull the plate to a rail, its on-resistance cannot make an off capacitor look on, so no long channel is needed. The same bench gave 0.0001% at ss_hot and 105 C. The 32 devices add their own channel and junction capacitance to every off capacitor, so the top band at ss_hot needs vctrl 0.777 V for 800 MHz instead of 0.721 V.
