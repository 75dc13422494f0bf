# Down steered node pulled below its idle level on every pulse

At ss, 1.71 V and -40 C the drawn detector and pump delivered -2.09 fC a cycle at zero offset at trim 2, a zero offset of 134.6 ps. The pulse bench put the zero offset at 212, 146, 135, 133, 132, 132, 131 and 131 ps for trims 0 to 7, so the charge grows with the trim (about 0.52 fC a unit on top of 0.55 fC) and a trim floor cannot remove it.

The charge that each steering pair passes was measured with zero-volt sources in series with the mirror-side switches, in a development copy of the schematic pump with lvt nfet switches. Over one cycle at zero offset the up pair took 3.99 fC from a (330 ps of the 12.09 uA source) and the down pair gave 5.17 fC to b (412 ps of the 12.54 uA source), against a detector pulse of about 390 ps on both lines. During a pulse of a few hundred picoseconds the mirror input b stays near its standby level (0.58 to 0.62 V), while the down dummy diode sits at its level for the trimmed current (0.69 V and rising with the trim). The steered node xd, loaded by the 32 um drain of the down cascode, falls by that difference at the start of each pulse and gives its charge to b, then takes it back from the source at the end, at the dummy's expense. In the committed pump, whose regular-threshold switches barely conduct at these levels when cold, xd idles at 1.03 V and the down cascode runs with 80 mV across it, so the legs' drain node sd follows xd as well.

None of the changes tried removes the spread over temperature. Each was run with the pulse bench at trim 2 or at trims 0 and 7 (schematic pump, drawn detector), against 153 ps for the committed schematic pump at ss and -40 C.

| Change | ss, -40 C | ff, 1.89 V, 105 C |
|---|---|---|
| committed pump (drawn) | 212 / 135 / 131 ps at trims 0, 2, 7 | -5 / -48 / -52 ps |
| steering nfets lvt | 107 / 95 / 107 ps | -179 / -104 ps at trims 0, 2 |
| steering nfets lvt, down cascode 16 um | 16 / 47 / 93 ps | -270 / -66 ps at trims 0, 7 |
| steering nfets lvt, down dummy 48 um | -76 / 10 / 13 ps | -370 / -94 ps at trims 0, 7 |
| down cascode 16 um alone | 47 / 146 ps at trims 0, 2 | not run |
| detector output inverters 4 um (schematic detector) | 148 ps at trim 2 | not run |
| standby source 4/1 in place of 1/3 (about one unit) | -117, -24 ps at trims 0, 2 | -238, -66 ps at trims 0, 7 |

The schematic detector in place of the drawn one gave 66.5 ps at trim 2, so the drawn detector's edges add about 70 ps at this corner. The pump is left as it was. A dummy level that follows the standby level of b, not the trimmed current, is the change that this points to.
