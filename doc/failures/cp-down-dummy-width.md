# Down dummy width against the zero offset

With the down source feeding b, a 20 um nfet dummy diode left a net up charge of about 1 fC a cycle at zero offset, and the zero offset of the pulse bench was -42 ps at ss_hot (trim 5), -13 ps at tt (trim 6) and -7 ps at ff_cold (trim 7). An 8 um dummy swung ss_hot to +59 ps, and 14 um gave +0.3 ps at ss_hot but +15.5 ps at tt. The dummy is now 16 um, which gave -14.8, +4.0 and +2.7 ps in the development runs. The spread of about 20 ps between the corners comes from the jump charges, which do not scale with the trimmed current, so a single width cannot zero every corner.
