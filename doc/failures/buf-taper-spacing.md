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

The buffer is now two stages: a 3.8/2 um first stage on the ring node and a 6.2/3 um output stage
with hvt pfets, with the tap inverter on the first stage's output (`doc/runs/2026-12-24-buf-match.md`).
One buffer's delay now spreads 1.24 ps rising and 0.81 ps falling (standard deviation of 40 samples),
and the worst of 20 samples at tt fell from 40.47 to 9.622 ps, with the other 19 samples at 7.754 ps or
less. The row was still missed by one sample, because the ring itself leaves about 1.4 ps of spread in
each spacing and a 2.55 ps offset at the rising ph3 to ph4 spacing.

The first stage is now 5.6/3 um in two fingers each, with the output nfet at 2.8 um to keep rising
against falling delay within 1.47 ps on the extracted cell. The worst of 20 samples at tt is 6.516 ps
on the drawn ring and buffers, and the top band at ss, 1.71 V, -40 C is 813.10 MHz, so phase_spacing
and band_top are both met, the latter with 1.6% to spare (`doc/runs/2026-12-24-buf-match.md`).
