# The divider stalled the phases bench's operating point

The phases bench first started each run from an operating point, with the eight ring nodes held by `.ic` at 1.8 V and 0 V, as the drift and band benches do. At tt this converged after true gmin stepping for the nominal run and for mismatch sample 2, and each run took about 2 minutes. For sample 1 (control at 0.75059 V in band 13) gmin stepping and source stepping both failed and ngspice fell back to its transient operating point, which had run for more than 14 minutes of processor time when it was stopped.

Copies of the sample 1 deck were cut down to find the cause. Without the divider the operating point converged at once, without gmin stepping. Without the 32 mux cells but with the divider it fell back to the transient operating point as before. The dynamic nodes of the divider's TSPC stages have no defined level while its clock is static, and under this sample's mismatch Newton found none. Raising `itl1` to 500, with or without 50 gmin steps, did not help.

Every run of the bench now starts from rest (`uic`), with `.ic` on the ring nodes, vctrl and the four band lines, so no operating point is solved. For sample 2 the spacings from rest agreed with those from the operating point within 0.05 ps at every pair and edge after the 20 ns of settling, and the run took 2.1 minutes.
