# Buffer layout: tap contacts at the rail edge and notched device wells

The first buffer layout had 8 DRC errors in Magic's full rules. The well tap under the vdda rail was centred 0.09 um above the rail's lower edge, so its contacts came to 5 nm inside the 0.48 um rail and broke the metal1 enclosure of local interconnect contacts (met1.4) at 13 places. The cell's own nwell began 0.18 um below the pfet diffusion, while the generator's wells of the 3.1 um pfets reach further down with notches at their corners, which left slivers narrower than the nwell spacing (nwell.2a) at 3 places.

Both rails are now 0.54 um wide, and the cell's nwell starts 0.5 um below the pfet diffusion, under every generated well. The substrate tap was then moved up to 0.33 um, because its implant reached 0.09 um below the cell and made the GDS 10.94 um tall instead of 10.85 um.
