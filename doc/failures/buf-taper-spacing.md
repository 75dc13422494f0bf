# Three-stage phase buffer spreads the phases under mismatch

## What failed

In the CI run of 4354c27 the phases bench on the drawn ring with the three-stage buffers (first stage
0.84/0.42 um, second 2.6/1.3 um, output 6.2/3 um) gave spacing errors of 15.71 to 40.47 ps over the 20
mismatch samples at tt, against 8 ps. Without mismatch it gave 3.446 ps at ss_hot and 2.6 ps at ff_cold.
The single-stage buffer (6.2/3 um) gave 6.96 ps for the worst of 20 samples at tt, but took the top band
at ss, 1.71 V, -40 C to 799.8 MHz (`doc/failures/buf-ring-load.md`).

## Cause

The taper was chosen for its load on the ring node, and the phases bench was not run on it with mismatch
before it was merged. Every edge now passes a minimum-size first stage whose threshold mismatch moves its
delay, and that delay (170 to 280 ps) is longer than a phase spacing, so its spread reaches the outputs
in full.

## Fix

Not made yet. The buffer must be judged on band_top at ss cold and on the mismatch spacing row together
before it is drawn: a first stage sized for matching, with its load taken from the ring's speed budget.
The row stands in `signoff/pending`.
