# A fine step under hold settled in 0.5 us, not well under 0.3 us

With hold high the mirror's gate follows vdac at once, so a code change should reach the ring
within the dac's own settling. In the development deck (cell alone, ring nodes held at mid-supply,
tt, schematic) the step from code 255 to 256 overshot by 2.3 times the step in the first 0.2 us
and stayed outside 10% of its final value until 0.43 us (2% at 0.49 us). The full-scale step from 0
to 511 was within 10% after 0.09 us and 2% after 0.36 us.

The segment gate (vbp) is kicked 5 mV low at the carry, when seven segment drains swing towards vdda
and one swings down, and it recovers with a time constant near 0.7 us. The unit array took a 4.5
mV kick at the same carry and recovered within 0.05 us. A split of 2 um length, which takes three
quarters of the split's gate area off vbp, did not change the recovery, so the slow part is not
the split. The off segments' drains, which approach vdda ever more slowly through their segment's
own shrinking current, are the next suspect. Steering each off segment to a dump held near the
cascode's level, as the binary legs are, would keep every segment drain still.
