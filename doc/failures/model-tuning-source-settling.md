# Tuning plateaus read vctrl before it settled

The blocks bench measures each band at seven control voltages in one run, stepping vctrl between
plateaus and skipping 3 ns after each step. The first version drove vctrl through 1 kohm into 2 pF,
as the band bench does for a single level. That time constant is 2 ns, so after 3 ns the plateau at
vc_mid still sat 3.4 mV low (0.8436 V against 0.8470 V at tt, band 12) and read 773.4 MHz where a
single-level run gave 775.8 MHz. The source resistance is now 100 ohm (0.2 ns), and the same
plateau reads 775.2 MHz at 0.8470 V.
