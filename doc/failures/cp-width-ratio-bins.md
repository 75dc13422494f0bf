# Output mirror ratio set by width

The first pump gained the switched currents by 4 in the output mirrors, with output devices four times as wide as the inputs. The nfet and pfet widths fell in different model bins, so the two mirror ratios differed by about 18% and the standby current left 0.8 to 1 uA of idle current at vctrl. Splitting the width into fingers (nf) recovered only part of it. The output devices are now identical to the mirror inputs (1:1) and the switched sources carry the whole pump current, so the standby cancels to within the output conductance.
