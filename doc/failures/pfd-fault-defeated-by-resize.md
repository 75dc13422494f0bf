# Detector layout fault defeated by the output resize

The first form of the planted detector fault left dnb out of the outputs whose seam runs down to the pin via, so the dnb seam stopped at the metal1 piece on its nfet pad and the pin was open. When the output inverters' nfets were widened from 1.0 to 2.0 um, their pads reached below the pin vias, and the script was changed to join each output pad to its via by a piece at the via level. The dnb piece then touched the via whatever the seam did, so the patched copy matched the schematic, and `signoff run` on the detector's configuration failed the fault check with "no item of lvs went from pass to fail", while every other check passed.

The patch now leaves out the via that joins dnb to its pin track. LVS reports the open pin ("port dnb lacks 1 nfet_01v8 source/drain, 1 pfet_01v8 gate, 1 pfet_01v8 source/drain"), and the configuration signs off with the fault caught.
