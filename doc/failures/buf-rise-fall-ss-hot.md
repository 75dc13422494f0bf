# Phase buffer misses rising against falling delay at ss_hot

## What failed

With the buffer match deck's ring stage made to follow the drawn ring, `signoff run signoff/buf.toml`
gave 3.82 ps of rising against falling delay at ss_hot, against 2 ps (0.63 ps at tt, 1.14 ps at
ff_cold). The drawn ring's own eight buffers, read from the phases bench at 800 MHz on the extracted
ring and buffers, give 2.42 to 3.27 ps at ss_hot, -1.07 to -0.65 ps at tt and 0.52 to 0.82 ps at
ff_cold (`doc/runs/2026-12-24-buf-match-deck.md`).

## Cause

The output nfet (2.8 um) was sized on a deck whose ring stage was the half-size ring from before the
drawing, with that ring's lock points. That deck gave -1.42, 1.47 and -1.40 ps. The drawn ring locks
at other bands and voltages and loads each node with about 56 fF of wire. At ss_hot its buffers read
0.95 to 1.80 ps above the old deck's figure.

## Fix

Not made. On the present deck ss_hot sits 4.45 ps above tt, more than the 4 ps window of the row, so
a change that moves every corner alike cannot meet it there. On the drawn ring the same distance is
3.81 ps. The buffer must bring ss_hot nearer tt, and any new size must be checked again against
phase_spacing with mismatch and against the top band at ss, 1.71 V, -40 C.
