# Steered node jump at the cascode drain

The node between each cascode drain and its two steering gates jumps on every pulse from the dummy diode level to the idle level of the mirror input, and the charge of that jump reaches the output. The up input (node a) idles near 1.37 V on the standby current while the down input (node c) carries no standby and sits lower, so the two jumps differ and leave a fixed charge of up to 1 fC a cycle. The down dummy is narrower than the down input device and both cascodes are 8 um wide to keep the node small, which holds the offset to 5 to 37 ps at trims 7 and 15, but trim 0 still shows 27 to 94 ps and a transfer up to 1.42 times the DC current at ss and 105 C. A standby current through node c, cancelled at vctrl as the present one is, is the likely cure. An lvt nfet follower tried as the dummy gave a dead zone on the down side at trim 0, because its level lay above node c.
