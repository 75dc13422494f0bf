# Pump up legs drawn as units carried less than the wide schematic devices

The pump layout draws every leg as a 4 um by 1 um unit so that the binary legs can share the centroid of their reference. The first schematic still held the nfet up legs xu2, xu3 and xu4 as single devices of 8, 16 and 32 um, which LVS accepts because it merges parallel devices. On the extracted pump the up current at vc_mid and trim 4 fell from 23.32 uA to 22.08 uA at tt, while the down current stayed at 23.29 uA, so the up/down mismatch grew from 0.25% to 5.35% (ss_hot 1.66% to 5.02%, ff_cold 0.13% to 5.67%).

The schematic deck with xu3 alone replaced by four 4 um units gave 22.10 uA, so the loss comes from the device width and not from the wiring. The kit's continuous nfet model gives a 16 um device about 5% more current per micron than four 4 um units. The schematic's wide legs thus hid a systematic error of the pump itself. At tt the up legs sit at 0.32 V of drain voltage under their cascode while xnref is at its gate voltage of 0.67 V, and xlegn runs at 1.13 V of source-drain voltage against 0.65 V on xref.

The schematic now repeats the unit (xu2a to xu4h) as the down legs already did, so schematic and layout simulate alike (5.12% and 5.35% at tt). The systematic mismatch of about 5% stays in the pump and is judged by the pump's own row.
