# Detector reset taken from the flip-flop nodes

To shorten the reset overlap, the pseudo-NOR was driven from the dynamic flip-flop nodes instead of upb and dnb. At ss_hot the detector then reset up before the divider edge arrived and left dn high for a whole cycle. The likely cause is the 3 um reset pull-up gates loading and coupling into the dynamic nodes, which was not analysed further. The gate reads upb and dnb again, which also keeps reset from starting before both pump switches are driven on.
