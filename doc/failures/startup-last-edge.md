# Start-up cases read the offsets before the last fdiv edge

## What failed

`make startup` stopped at ff_cold on the parameter files of the drawn ring: after the first rate change
(800 to 500 MHz) the lock flag rose and held through the dwell, but the case reported that the detector
offset "still moves by nan ps" over the last 20 cycles. K0 = 66 and K0 = 90 failed alike.

## Cause

The case took the fdiv edges recorded up to the current fref edge. With the drawn ring the model places
fdiv 9.7 ps after fref at ff_cold (zero_offset_s, -0.13 ps on the schematic ring), so the fdiv edge of the
last fref edge had not been simulated yet, its offset was NaN, and the tail test failed on it. The loop
itself had settled.

## Fix

The case runs one more reference cycle after the dwell before it reads the offsets. The start-up table at
every corner was made again with it (doc/runs/2026-12-23-drawn-loop.md).
