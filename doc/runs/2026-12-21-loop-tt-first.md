# Loop bench, tt, first closed transistor loop

Run: `signoff sim signoff/pll.toml loop --corner tt`, schematic netlists, on this machine with
three other simulations running beside it. Preset band 13 and trim 6 came from the bench's own
open-loop search (window slope 246 MHz/V). The hold was released at 30 ns with a 1 ns phase error,
the 100 ps reference step came at 1.5 us, and the run ended at 3.0 us.

| Figure | Value |
|---|---|
| locked | 1 (also before the step) |
| static_phase_error_ps | 28.7 |
| ref_spur_dbc | -52.7 |
| power_mw | 3.81 |
| loop_devices | 461 |
| run time | 27.0 min, one thread |

The loop was in lock about 0.5 us after release, then crept from 0 to 28 ps over 1 us. The
100 ps step gave -73 ps, then +77 ps after 90 ns, with a zero crossing 40 ns after the step. That
is about three times the designed loop gain, traced to the pump's pulse transfer (a 2 ns pulse
delivered 152 fC against 84 fC from its DC current). The deck was 11 devices over the 450 of the
plan, and the run 2 minutes over its 25-minute budget.
