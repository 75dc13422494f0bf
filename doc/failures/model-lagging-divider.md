# Model step response refused a loop whose divider lags the reference

## What failed

With the loop bench at 12.5 ps, the transistor loop at ff_cold settled before the reference step
(0.006 ps of drift), but the bench still printed no model_error_pct. The model's step response
raised "the loop has not settled before the step".

## Cause

`compare.step_response` ran the model's settled loop exactly to its last reference edge before the
step. At ff_cold the detector-input offset is +3.4 ps, so the divider edge of that last cycle
comes after it, and its offset was NaN. The check for a settled start refuses any NaN. At tt and
ss_hot the divider leads the reference, and earlier ff_cold runs locked at -18 ps, so this never
showed.

## Fix

The model now runs half a period past the last reference edge before reading the offsets. A test
runs the step response from a zero offset of either sign. Replayed on the runs of the ff_cold loop
bench, the comparison gives 5.16%.
