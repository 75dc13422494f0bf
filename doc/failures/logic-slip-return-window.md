# Lock back too soon after a slip

## What failed

After a slip in lock, lock came back after four clean windows, 1.28 to 1.6 us after the slip, since
the eight windows from release had long been counted. The slowest settling of the detector-input
phase to 20 ps after a write is 2.64 us in the loop model (ss, 1.71 V, -40 C). In the logic bench
case `slip_relock_settled` a 0.35 V kick on vctrl at ss_hot, 500 MHz slipped the loop model by one
cycle, and the logic of a3e2f56 raised lock again 1.61 us after the kick, while the phase came
within 20 ps only 2.25 us after it.

## Fix

Once lock has come since the release, lock returns after a slip only after ten clean windows
(3.2 us), which cover 2.64 us with 0.56 us to spare. The clean-window counter is four bits wide for
it. The first lock after a release keeps its rule of eight windows with the last four clean.
