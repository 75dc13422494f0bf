# Fine control rows against the latch-up rule and the resistor generator

The first layout of the fine control (row pairs beside the ring, devices read from the schematic) matched the schematic apart from the slew resistor and was clean in Magic's default rules, but the sign-off's full rules reported LU.3 (pfet diffusion more than 15 um from an n-tap) at 60 places. Two causes were found. The pattern that picks out the dac units, `^xp[tbd]`, also took `xpbase`, so its 28.42 um pfet stood alone in a row pair 33 um tall. The logic went 40 devices to a pair, and the switch pair's channel above the pfets held 17 nets, which put the pfets 16 um below the tap. The pattern now names the units exactly (`xpt1_0`, `xpb0_0`, `xpd_0`), and a logic pair closes before any of its channels needs a thirteenth track.

The resistor was first placed through the layout's device procedure, which passes `nf 1 guard 0` ahead of the resistor's own options. The generator then ignored `nx 10` and drew one straight 29.8 um segment. It is now generated directly, with `nx 10 snake 1 guard 1` and segments of l/10, which Magic extracts as 302.37 um for the schematic's 300 um, within the 1% that LVS allows; segments shortened by the bends' estimated length gave 296.14 um and failed.
