# Switched source node recharged on every pulse

With the transmission gates at the foot of the source cascodes, the sink legs pulled their common drain to ground whenever a switch was open. Each detector pulse first recharged that node through the cascode from the mirror input, at a rate set by the cascode and not by the trimmed current, so behind the real detector the charge per cycle rose by about 0.08 fC per ps of input offset at every trim. That is 14 to 15 times the DC pump current at trim 0, 2.1 to 2.5 times at trim 7 and 1.1 to 1.3 times at trim 15, which is why the loop behaved as if its gain were several times the design. Both sources now conduct all the time and their cascode drains are steered between the mirror inputs and dummy diodes, which brings the transfer at trims 7 and 15 to within 1% to 7% of the DC current.
