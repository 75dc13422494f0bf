# Beta multiplier current too dependent on temperature

The first bias used two regular nfets with a 4:1 width ratio and a res_high_po degeneration resistor. Its unit current times a res_high_po resistance moved from 0.80 to 1.26 of the typical value between ss at -40 C and ff at 105 C, because in weak and moderate inversion I x R is a PTAT voltage, and the loop budget allows 0.8 to 1.2. The degenerated device is now an equal-size nfet_01v8_lvt, so I x R is mostly the threshold difference of the two device types, and the spread is 0.91 to 1.08.
