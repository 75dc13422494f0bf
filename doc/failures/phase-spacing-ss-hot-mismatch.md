# Phase spacing under mismatch exceeds 8 ps at ss_hot

## What failed

The 20 fixed-seed mismatch samples of phase_spacing, run at ss_hot outside CI on the extracted ring
and two-stage buffers (5.6/3 um first stage), gave 3.078 to 8.429 ps. Sample 6 missed 8 ps on the
falling ph7 to ph0 spacing (164.68 ps), and sample 9 reached 7.843 ps on the rising ph3 to ph4 spacing.
At tt the same samples give 2.539 to 6.516 ps, so CI, which runs the row at tt only, passes it
(`doc/runs/2026-12-24-phases-ss-mismatch.md`).

## Cause

At ss_hot the ring's systematic error is larger (3.356 ps against 2.376 ps at tt, rising ph3 to ph4)
and the buffers are slower (about 134 ps of delay against 109 ps), so the same device mismatch
moves each edge further. Every sample's error rose by 0.49 to 1.91 ps. The first stage was sized for
20 samples at tt with 1.5 ps of margin, which this corner takes up.

## Fix

Not made. The first stage cannot grow much, because the top band at ss, 1.71 V, -40 C holds only 1.6%
above 800 MHz, and the buffer's rising against falling delay already misses 2 ps at ss_hot
(`doc/failures/buf-rise-fall-ss-hot.md`). The ring's systematic offsets without mismatch, 2.885 ps on
the falling ph7 to ph0 spacing and 3.356 ps on the rising ph3 to ph4 spacing, take up more than a
third of the limit on the two spacings that fail first.
