# Loop hunts across a 10 ps band at tt

A loop bench with the reference step at 1.5 us, 0.3 us after the loop had settled, missed model
agreement at tt with 22.05%. The same loop read 15.6 to 15.7% with the step at 1.9 or 2.5 us.

The transistor loop at tt does not hold one detector-input offset. It stays near -34.4 ps for
0.3 to 0.35 us while vctrl rises by about 0.08 mV, moves to about -44 ps within 0.1 us, and stays
there while vctrl falls. Both offsets pass the bench's settling test, and the up and dn pulses
follow the offset (32 and 42 ps apart), so the pump's net charge stays near zero across the band.
The step response from the -34 ps edge lagged the model by up to 22 ps in its first 150 ns, and
from the -44 ps edge by up to 16 ps. The loop model has no such band. With a largest step of 12.5 ps in place of 25 ps the lock point
moved by 4.2 mV and the loop held one offset near -40.6 ps for 1.08 us with no jump, so the band
most likely comes from the 25 ps step rather than the circuit.

The bench first kept its step at 2.5 us and compared the model only from a settled start, with
its 25 ps step unchanged (record "Run time of the loop bench, second round").

## Fix

The same wander kept ff_cold from settling on the drawn ring (5.2 ps of drift before the step,
so model_agreement went unmeasured). Rerun with a largest step of 12.5 ps, the closed loop at
ff_cold and tt held one offset from about 1.5 us on, and ff_cold locked 8 mV lower. Every run
of the loop bench now takes at most 12.5 ps steps, and the reference steps at 2.4 us, where
ss_hot has settled to 0.6 ps of drift (record "Loop bench at 12.5 ps").
