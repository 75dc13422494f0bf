# Detector reset gate stuck at mid-rail

The first pseudo-NOR reset used two series 1.0 um pull-ups against a 0.42/0.5 um load, and its output settled at 0.65 V with both outputs high. That is below the threshold of the reset devices, so the detector never reset and up stayed high for a whole reference half-cycle. The pull-ups were widened to 1.5 um and the load lengthened to 2 um, which lifts the reset node to the rail in about 250 ps at tt.
