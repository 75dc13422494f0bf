# Step response delay of the loop model at tt

The loop bench compares the transistor loop's response to a 100 ps delay of the reference with the
loop model's. In `doc/step_tt.png` the transistor offset stayed at -100 ps one reference cycle
longer than the model's, and that shift was most of the 15.5% model error (limit 20%).

## Run

`make layout`, then `signoff sim signoff/pll.toml loop --corner tt --out build/signoff/loop-tt`, on
commit "README: the flow's tools among those the project needs". The detector and pump were
simulated from Magic's extraction of the drawn cells and the other cells from schematic netlists.
The run took 13.7 minutes.

| Figure | Value |
|---|---|
| locked | 1 |
| static_phase_error_ps | 32.763 |
| phase_offset_ps (before the step) | -32.366 (-32.755) |
| ref_spur_dbc | -67.65 |
| power_mw | 3.671 |
| band, trim, dcount | 13, 3, 21 |
| icp_ua, pulse_gain, reset_overlap_ps | 19.717, 1.3173, 271 |
| vctrl_locked_v, preset_offset_mv | 0.8093, 29.5 |
| model_error_pct | 15.52 |

## Cause

The bench's indexing is right. The first compared fref edge is the first delayed one (transistor
offset -100.67 ps), and every fref edge is paired with its own fdiv edge. The divider adds no cycle
either. The fdiv edge after the step (at 2519.098 ns) follows the ring's ph0 edge by the measured
divider delay, and the ring's edges had moved by only 0.95 ps by then.

The delay is the pump's. Its output charge for a changed pulse reaches vctrl over several
nanoseconds, with its centroid 4.40 ns behind the pulse in the loop bench's own pulse sweep at
trim 3. In the loop run, vctrl had not yet fallen 0.3 ns after the end of the down pulse, had
fallen by 0.28 mV after 2.3 ns and by 0.98 mV after 8.3 ns, where the model drops 1.4 mV at once.
The oscillator follows vctrl without delay (about 0.6 ps of period per mV), so with the charge
late the first fdiv edge after the step hardly moves (0.07 ps against 6.25 ps in the model).

The transient deck adds a numerical phase error where the reference source's breakpoints move.
Six 75 ns runs of `pll_core` with the detector held were run by hand with ngspice on the loop
run's header and netlists: the reference on time and 100 ps late, once driving the receiver, once
disconnected with ref_in grounded (both with 25 ps steps), and the disconnected pair again with
5 ps steps. In the loop run the first moved edge shifted the ring by -0.57 ps.

The deck's error is not a one-off kick. With the disconnected source's edges 100 ps late, the ring
ran ahead by 0.9 ps more in every reference cycle (0.02, -0.88, -2.04 ps before the second, third
and fourth moved edges), because the ring's period is exactly an eighth of the reference period
and every cut in the time step lands at the same ring phase. The same two runs with a 5 ps step
stayed within 0.014 ps of each other, and their ring ran at 802.26 MHz against 800.09 MHz with
25 ps steps. In the loop the drift opposes the correction while the offset lasts, so the
transistor response looks slower than the circuit is.

## Model after the change

The model's pump now follows the detector after the measured charge delay, and the bench's first
compared edge is taken from the source edges that the step moved. The figure after the change is
recomputed, not a new run. The comparison of `bench/loop.py` at commit "Loop bench compares the
step from the first delayed source edge and gives the model the pump's charge delay" was run again
over this run's waveforms, each simulation replaced by reading that simulation's raw file, so the
transistor response is this run's and only the model's prediction is new.

| Cycle after the step | 0 | 1 | 2 | 4 | 6 | 8 |
|---|---|---|---|---|---|---|
| transistors (ps) | -100.67 | -100.60 | -92.72 | -73.61 | -52.38 | -33.43 |
| model before (ps) | -100.00 | -93.75 | -83.81 | -59.83 | -36.86 | -18.28 |
| model after, 4.40 ns pump delay (ps) | -100.00 | -96.18 | -87.57 | -63.80 | -39.28 | -18.74 |

| Figure | Before | After |
|---|---|---|
| model_error_pct | 15.52 (cycle 6) | 14.68 (cycle 8) |

The pump delay explains the first cycle only in part. The transistor loop still rises more slowly
over cycles 2 to 10, and the model shifted by a whole cycle would give 6.48%. The deck's phase
drift above is the likely cause of most of the rest. The ring, driven from a source on vctrl with
25 ps steps in two more hand runs of 400 ns (a 2 mV step against none), has 410 MHz/V against the
424 MHz/V of the model's curve at the lock point, while its edges in the loop lag the integral of
vctrl as if it had 343 MHz/V, and the model with its pulse gain cut by 20% (a sensitivity, not a
fit) would give 6.34%. The loop bench keeps its 25 ps step, and a run at 5 ps, about five times
longer, was not made. The pump delivers 89% of its settled charge in the first changed cycle (3.48
against 3.89 fC for 150 ps), and vctrl carries the ring's gate and the pump's drains beside the
filter's fitted C2 (about 0.11 pF as the preset bench estimates them). Neither is in the model.

With the committed tt parameter file and a 4.40 ns pump delay added, the linear analysis gives
4.218 / 4.480 / 2.862 / 4.562 MHz for N = 5 / 6 / 7 / 8 and a worst phase margin of 52.75 deg
(3.940 / 4.183 / 2.709 / 4.259 MHz and 56.68 deg without it). The committed files are unchanged and
carry no delay until they are made again with `make params`.

The loop bench was not run again after the change, and the loop was not run at ss_hot or ff_cold.
