# Lock flag ahead of the phase at ss, 1.71 V, -40 C with K0 = 76

## What failed

On the parameter files of the two-stage buffer, K0 = 76 held the bandwidth window at the three
signed corners with the most room, but the logic bench's case lock_settled_ss_cold failed: on the
three rate changes to 800 MHz the lock flag rose 10 to 30 ns before the detector-input phase came
within 20 ps of final (32 of 33 cases passed).

## Cause

At ss, 1.71 V, -40 C that K0 stores trim 2 for 800 MHz, a 1.35 MHz loop, whose settling outlasts
the clean windows that the lock flag waits for (3.28 us).

## Fix

K0 = 84, which stores trim 3 there (1.77 MHz). The logic bench passed all 33 cases at K0 = 84 and
at K0 = 90, and the signed corners still hold the window (record "Parameter files and K0 on the
two-stage buffer").
