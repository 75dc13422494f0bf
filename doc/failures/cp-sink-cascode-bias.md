# Sink legs in triode at high trim

The switched sink cascodes first shared their gate bias with the nfet output cascodes. At 70 uA the cascode gate-source voltage left the unit legs with 73 mV across them, below their saturation voltage, so trim 15 gave 13.9 units of current instead of 16. The sink cascodes now take their gate from a weaker diode of their own (vns), about 0.15 V higher, which restores 15.7 units at tt, and the output cascodes keep the lower vnc that their headroom at vc_lo - 50 mV needs.
