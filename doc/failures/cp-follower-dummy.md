# Source-follower dummies on the steered nodes

Nfet source followers from vdda (lvt for the up side, regular for the down side) were tried in place of the dummy diodes, because their level moves less with the trimmed current than a diode's does. Their level sat 0.2 to 0.3 V below node a but within 40 mV of node c, so the up jump was much the larger and the offset grew to -480 to -590 ps at trim 0 and -70 to -80 ps at trim 7 (tt). The dummies stay pfet diodes, matched in type to the mirror input each one stands in for.
