# Detector devices drawn with their own guard rings

The first detector layout placed every device with the kit generator's guard ring and abutted the rings at a pitch of 1.58 um, so that neighbouring rings shared one edge. Magic's full rules then reported 26 errors of the kind "this layer can't abut or partially overlap between subcells", one at each shared edge where the two rings were of unequal height, because the ring contacts of the two subcells overlapped only in part. The same run reported 232 via1 enclosure errors (via.5a), where metal1 lines 0.23 um wide met a 0.26 um via.

The rings were first moved apart to a 2.1 um pitch and joined along their aligned edge in local interconnect, and every via got its own metal1 and metal2 run-on, which left no error. That layout was later replaced by rings of no device at all, with one well tap under each supply rail, as described in the note on the reset overlap of the first layout.
