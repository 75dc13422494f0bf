# Pump switch lines and steered nodes first wired through the outer spines

The pump's channel tracks reach other channels through metal2 spines outside the guard rings. In the first layout the pfet steering gates sat in the row above the pfet mirror and the nfet steering gates in the row below the nfet mirror, so up, upb, dn and dnb each ran through two channels and a 45 um spine, with each line beside its complement. The steered nodes (xu, du, xd, dd) and the mirror inputs (a, b) went the same way. The extraction gave 15 to 39 fF on each switch line, 16 to 18 fF between up and upb, dn and dnb, and dn and upb, and 39 to 60 fF on the steered nodes, none of which the schematic carries.

The DC currents of the extracted pump matched the schematic, but its pulse transfer did not. The block bench's pulse sweep deck at tt and trim 4, run with the extracted pump in place of the schematic one, put the zero of the charge per cycle at -151 ps and its slope at 38.9 uA, against -29 ps and 24.4 uA for the schematic. With every extracted capacitor of the pump removed it gave -33 ps and 24.8 uA, so the devices were right and the wiring was not. Removing only the six capacitors between switch lines moved the zero to 0.2 ps. The schematic with 13 to 18 fF added from each switch line to ground gave -73 ps, so the detector and the switches are sensitive to that load in the schematic too, while 2.5 fF between up and upb alone moved the schematic by 4 ps.

Three changes were made in turn, each checked with the same deck.

| Layout | Zero of charge per cycle | Slope |
|---|---|---|
| schematic | -29.3 ps | 24.4 uA |
| switch lines through spines, complements adjacent | -151.3 ps | 38.9 uA |
| steering rows side by side, switch lines still through spines | -119.8 ps | 37.7 uA |
| static trim lines between each switch line and its complement | -84.5 ps | 34.6 uA |
| steering rows turned to face one channel, switch lines a single track each | +10.5 ps | 34.6 uA |
| steered nodes through lanes between the steering rows | +2.9 ps | 32.4 uA |
| lanes at 1.0 um pitch in place of 0.6 um | -0.9 ps | 32.4 uA |

In the final layout each switch line carries 3.2 to 4.0 fF and at most 1.0 fF to another switch line. The slope stays above the schematic's because of the 13 to 29 fF left on the steered nodes: in the layout before the lanes, removing their capacitors returned the slope to 24.9 uA and the zero to -61 ps. The schematic with 14, 21, 30 and 22 fF from xu, du, xd and dd to ground gave +33.9 ps and 29.5 uA, so the pulse transfer of the design itself depends on those nodes. They join the cascodes, the dummy diodes and two rows of switches, and their wiring cannot shrink much further in this floorplan.
