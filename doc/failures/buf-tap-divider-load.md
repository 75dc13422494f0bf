# The divider's load on one tap skewed the phases

Every phase buffer had one tap inverter driven from its ring node, and only ph0's tap drove the divider, with about 15 fF of clock input and wire against 2 fF on the other taps. The slow tap edge reached ring node n4 through the inverter's gate-drain overlap, so n4 was loaded unlike the other nodes. A spacing bench with the real divider on tap0, the mux-input loads and no mismatch gave a worst systematic spacing error of 3.18 ps at ss_hot (rising edges, ph3 to ph4 158.86 ps and ph7 to ph0 152.53 ps, at 802.8 MHz).

The tap is now two minimum inverters in every buffer. The first has the old tap inverter's size, so each ring node carries the load it had before, and it drives only the second stage, whose output is the tap. The divider therefore sits one stage further from the ring, and every ring node and every first tap stage sees the same load. The tap now follows its buffer's input instead of its complement, so the divider counts on the falling edge of ph0, which the loop does not notice. The same bench then gave 0.004 ps at ss_hot.
