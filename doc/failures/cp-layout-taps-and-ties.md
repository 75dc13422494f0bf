# Pump layout without tap strips failed the latch-up rules

The first pump layout had one ntap guard ring around the pfet rows and one ptap ring around the nfet rows and no other tap. Magic's full rules reported LU.2 and LU.3 on 25 nfet and 30 pfet diffusions in the middle of the 60 um rows, more than 15 um from any tap. One tap strip across each channel inside a ring (three ntap strips and three ptap strips, tied to the rings through local interconnect) brings every diffusion within reach.

The same run showed metal2 notches and via2 spacing errors at every supply tie on the rings, where a via1 and a via2 were stacked on one spot with pads of 0.32 um and 0.28 um. The via1 of each tie now sits 0.45 um above its via2 on a common 0.32 um metal2 pad. The ring's metal1 band was widened to 0.38 um, because the 0.32 um via1 pad stood 0.01 um beyond a 0.30 um band and left a notch.
