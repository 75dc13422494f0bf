# Up mirror slowed by its cascode follower

Once the down path fed b directly, the charge per cycle at ss_hot and trim 5 still took 4 cycles to settle after the detector offset stepped from +600 ps to 0, and at a steady offset it alternated by up to 2 fC between cycles (11.8 to 16.5 fC at +575 ps). The current into the filter showed the up charge spread over the whole 10 ns cycle. The follower xpcas drives the gates of the 24 um cascodes xpac and xpoc, and its quarter-unit bias (1.25 uA) could not move vpc with node a during a pulse. A one-unit follower bias alone gave 2 cycles, and with the cascodes narrowed to 12 um the step settles in 1 cycle. The window error at 105 C rose from 1.4% to 2.8% at tt, well inside the 10% limit.
