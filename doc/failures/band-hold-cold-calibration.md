# A band calibrated cold lost 800 MHz when hot at tt

The ring as it stands, with the calibration's search at vc_mid, was held to the band hold row. At tt the search at -40 C keeps band 12 for 800 MHz (775.8 MHz at vc_mid, against 861.0 MHz for band 13). At 105 C band 12 reaches only 794.7 MHz at vc_hi, so the rate lies 0.67% outside its reach. Every other case at tt, ss_hot and ff_cold held, the least by 0.87% (ff_cold, 500 MHz, calibrated cold).

The cause is that adjacent bands overlap too little for the ring's temperature drift. At tt and -40 C, band 12 tops out at 841.8 MHz and band 13 starts at 757.9 MHz, an overlap of 10.5% of the rate, while both bands slow by 5.6% from -40 to 105 C. Only rates between 757.9 and 794.7 MHz are held by both bands at both ends. Because the drift scales every band alike, a search at 105 C sees for a rate what a search at -40 C sees for a rate 5.6% higher, so any rule that chooses from one temperature's counts must either fail rates from 794.7 to 802.8 MHz calibrated cold or fail rates from 750.2 to 757.9 MHz calibrated hot. 800 MHz calibrated cold lies in the first span. A different rule could move the failing span away from the four rates at tt, but not remove it, and the spans fall elsewhere at the other corners. A choice made at one temperature holds every rate only where the overlap is at least twice the drift, and the count resolution of 1.6% at 64 windows adds to that.

The fix is not made. It needs more overlap, or less drift. A finer code step, a wider span for each band or a ring whose frequency depends less on temperature would each give it, and each changes the oscillator gain, the band rows and the loop's trim. Halving the ring's floor nfet (3/0.15 to 1.5/0.15) widened the bands enough to hold every rate at tt, ss_hot and ff_cold, the least by 2.64%, but doubled the ring's gain in the lower half of the window. A floor nfet of 2.25/0.15 held tt by 2.22% and missed ff_cold by 0.52%.
