# Down source squeezed by its steering gate

The first pfet down source had 1 um steering gates like the up side, a regular-threshold cascode of 16/0.5 and a cascode gate vps from a 0.42 by 8 um pfet diode. At 80 uA the nfet mirror input b rises to about 0.9 V, where the steering nfet barely conducts, and the 1 um pfet saturated at about 60 uA. The steered node xd stayed at 1.42 V, the cascode fell into triode with 30 mV across it, vps sat at 0.13 V, and the legs kept only 0.28 V. Trim 15 gave 62.5 uA down against 79.0 uA up at tt (26% mismatch). The steering pfets of the down source are now 4 um, the cascode is an lvt pfet of 32/0.5, and the vps diode is 0.42 by 4 um, which brought trim 15 to 66.4 uA before the leg changes of the next note.
