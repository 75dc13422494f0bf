# Steered node jump at the cascode drain

The node between each cascode drain and its two steering gates jumps on every pulse from the dummy diode level to the level of the mirror input, and the charge of that jump reaches the output. Node a idles on the standby current at 1.2 to 1.33 V, while node c has no standby and sits where the pulses leave it, at 0.83 to 0.95 V (tt), so the up and down jumps differ and leave a fixed charge of up to 1 fC a cycle. The up dummy is now twice as wide as xpa (16 um) and the down dummy 28 um, which brings the offset at trim 0 from -56 to -5 ps at tt and from -93 to -29 ps at ss and 105 C. The spread between trims 7 and 15 (about 23 ps at tt and 44 ps at ss and 105 C) does not follow the dummy widths, so trim 7 at ss and 105 C stays near -37 ps.
