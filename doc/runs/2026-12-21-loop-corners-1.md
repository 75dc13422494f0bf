# Loop bench at the three corners, after the pump's pulse-transfer fix

Run: `signoff sim signoff/pll.toml loop -j 3`, schematic netlists, the three corners side by side.
The pump now steers its always-on sources (see `doc/failures/cp-source-node-recharge.md`), and
the mux loads were merged to one device of each kind. The hold was released at 30 ns with a
1 ns phase error, the reference stepped by 100 ps at 1.2 us, and the run ended at 2.7 us.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | no result |
| locked_before_step | 0 | 0 | |
| static_phase_error_ps | 43.3 | 113.5 (limit 100) | |
| phase_offset_ps (signed) | -43.3 | -113.6 | |
| ref_spur_dbc | -66.6 | -63.6 | |
| power_mw | 3.78 | 2.58 | |
| band, trim | 12, 6 | 15, 5 | 8, not reached |
| loop_devices | 431 | 431 | 431 |
| run time | 15.5 min | 15.5 min | over 30 min, stopped by signoff |

The static phase error at ss_hot is the first recorded attempt at that row. fdiv leads fref at
both corners, so the pump gives net up charge at zero offset. The pump bench puts this on the
steered nodes (cp_offset_ps of -36 ps at trim 7 and -93 ps at trim 0 at ss_hot).

The preset came from straight lines between the ladder taps, which missed the bent tuning curve
by 47 mV at tt, so the loop first slewed to -1.97 ns before pulling in. Lock was not yet steady
at the step, because the filter zero leaves a 320 ns tail. The bench now refines the preset with
one more open-loop run and steps the reference at 1.5 us.

At ff_cold the run spent about ten Newton iterations on each time point and did not finish within
the bench's 30 minutes (`doc/failures/loop-floating-load-nodes.md`).

## ff_cold again, after the load fix

Run: `signoff sim signoff/pll.toml loop --corner ff_cold`, with the tied loads, the refined preset
and the step at 1.5 us. The pump netlist was being resized at the time, so this run checks run time
and lock only, and the CI run supersedes its figures.

| Figure | ff_cold |
|---|---|
| locked, locked_before_step | 1, 1 |
| static_phase_error_ps | 12.2 |
| ref_spur_dbc | -60.5 |
| power_mw | 5.15 |
| band, trim | 8, 7 |
| preset_offset_mv | 27.5 |
| run time | 14.0 min |
