# Raw files of every node filled the CI disk

The project's CI run of 8a160a2 failed in the planted-fault stage with "signoff itself failed (FileNotFoundError)", after the band-bank and pump-output faults had started their copies. A local clean-clone run of the same commit passed, and its build folder held 15 GB: 8.7 GB from the drift bench and 3.1 GB from the bands bench, with 3.1 GB more for each fault copy that reran the bands bench. The local disk had 14 GB free at the end.

Those decks write their own few vectors from a control block, but hebe/sim.py also passed `-r` to ngspice, and in batch mode `-r` saves every node of the deck over the deck's own write. The CI log shows only the error, so the full disk is the likely cause rather than a seen one: a child run that can't write its report leaves nothing for signoff to read.

A deck that writes its own raw file now runs without `-r` (tests/test_sim.py). The drift bench at tt wrote 1.3 MB instead of about 1.4 GB, and the bands bench 14 MB instead of about 1 GB, with the same figures (build/disk, bank_drift 0.0006 %, band_top 1100.55 MHz at tt).
