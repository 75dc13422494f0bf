# Run time of the bandhold bench

The bandhold bench now takes 3.1 to 3.8 minutes at every corner alone, against 5.1 to 6.9 minutes
before. Every ring run ends after six rising edges at a predicted frequency, and the pump's three
operating points at a control voltage share one deck. No run is dropped, so the same calibration
outcomes, lock points and loop cases are judged. Loop figures move by one or two units in their last
printed digit, within the tolerances below.

## Changes

| Bench file | Change | Effect on the figures |
|---|---|---|
| bench/bandhold.py | A ring run ends when it holds six rising edges after the 6 ns settle at 0.9 of its predicted frequency (0.97 for a control point). Before, it held 14 cycles at 0.6 of the band's guess and was run again, longer, when it saw fewer than 11 edges. | The frequency is read from five cycles in place of 10 to 30, so it moves by a few ppm (below). |
| bench/bandhold.py | The prediction of a tap run is band 8's vc_mid at the same end, scaled by the band's guess and a tap ratio (0.87, 0.94, 1, 1.04, 1.08 from vc_lo to vc_hi). Every search starts on band 8 at vc_mid, so that run is always made first, on the guess's stop. A control point is predicted straight between the band's own five taps at that end, which are always run before it. | Every stop depends only on the results of fixed earlier runs, so a rerun gives the same decks whatever the order of the runs. |
| bench/pump.py | unit_currents takes the up, down and idle states in one deck, `alter` on the detector sources between three `op` commands, in place of three decks. | Equal to the bit. Every pump point that the before and after runs share (41 at tt, 32 at ss_hot, 35 at ff_cold) gave the same three currents. |
| bench/bands.py | The fewest edges a run must hold is a parameter of `point` and `analyse`, 11 unless given. | The bands bench is unchanged. At tt, -40 and 105 C, its 80 figures are equal before and after. |

The time step of a ring run is set by the band's guess and not by the stop, so a shorter run follows
the same time points up to its own end. The tt run of band 10 at vc_hi, -40 C, cut from 28.2 ns to 16 ns,
gave the same time points and node voltages within 0.74 nV of the full run.

A run that sees fewer than six edges is still lengthened by `bands.point`. None was in the after
runs. Each ring run there held 6 to 11 edges, apart from band 8 at vc_mid on the guess's stop, which
held 14 at tt and 18 and 20 at ff_cold. Every other tap run ran at no less than 1.078 times the
frequency that its stop assumed (least 1.102 at tt, 1.131 at ss_hot, 1.078 at ff_cold). A ring whose
taps run up to about 7% below these predictions therefore still needs no second run. Before, 33 of the
92 ring decks at ss_hot saw fewer than 11 edges and ran twice. Those rings ran at 0.38 to 0.47 of the
guess, and the runs on the guess's stop assume 0.6.

## Choice of the edge count

The frequency from the first edges of each saved ring waveform of the before runs was compared with the
frequency from all of its edges.

| Corner (ring runs) | 6 edges, largest and rms | 11 edges, largest and rms |
|---|---|---|
| tt (116) | 7.5 ppm, 2.3 ppm | 2.3 ppm, 0.9 ppm |
| ss_hot (92) | 6.1 ppm, 2.0 ppm | 1.5 ppm, 0.4 ppm |
| ff_cold (133) | 21.6 ppm, 5.4 ppm | 16.9 ppm, 3.2 ppm |

A script outside the project then reran the bench's own arithmetic on the saved waveforms of the before
runs, each cut at the stop that a rule gives. This gives the simulated time of the ring runs and the
figures that the rule would print. Runs that the rule makes longer than the saved one were read whole
and are counted.

| Rule | tt | ss_hot | ff_cold |
|---|---|---|---|
| before | 3335 ns | 3726 ns | 5355 ns |
| 11 edges | 3116 ns, 11 figures moved, 20 runs longer | 46 runs longer, not judged | 3757 ns, 19 figures moved |
| 8 edges | 2498 ns, 20 figures moved | 2140 ns, 9 figures moved, 8 runs longer | 2999 ns, 15 figures moved |
| 6 edges | 2086 ns, 24 figures moved | 1778 ns, 15 figures moved | 2493 ns, 40 figures moved |

Even 11 edges moves the loop figures by the same amounts, so the figures rest on a few ppm of the
frequency whatever the window. Six edges was kept, since it halves the simulated time at ss_hot and
ff_cold.

## Runs

`make layout`, then `signoff sim -j 2 signoff/pll.toml bandhold --corner C --out build/signoff/NAME`,
one run at a time. The detector and pump are extracted from layout and the other blocks are schematics.
Before is 247f316 (the tt run in this tree, ss_hot and ff_cold in a copy of it). After is c8bc05e. The
machine carried other work beside every run, with a load average of 5 to 6 on 8 cores, except the tt
run before, at about 2. ngspice time is summed from each deck's file times.

| Corner | Before wall (bandhold_minutes) | ngspice summed | After wall (bandhold_minutes) | ngspice summed | Decks before, after |
|---|---|---|---|---|---|
| tt | 310 s (5.12) | 710 s | 216 s (3.54) | 521 s | 253, 171 |
| ss_hot | 381 s (6.29) | 706 s | 191 s (3.14) | 473 s | 202 and 33 repeats, 138 |
| ff_cold | 419 s (6.92) | 955 s | 208 s (3.41) | 513 s | 252, 182 |

A second tt run at f543ead, with a load average of 7 to 10, took 232 s (bandhold_minutes 3.79). It
wrote the same 171 decks as the run of c8bc05e, apart from the folder in their include lines, and
printed all 179 figures equal.

The ring runs take 70 to 75% of the summed time after the change, and each still spends about 1.3 s in
subcircuit and parameter expansion of its kit devices. The pulse sweep (82 to 89 s) still runs as a
third simulation beside the two workers.

`signoff sim -j 2 signoff/pll.toml bands --corner tt` ran before (76 s) and after (80 s) with 80 equal
figures. `python3 -m pytest -q` on tests/test_bandhold.py, tests/test_pump.py, tests/test_ring.py,
tests/test_pump_delay.py and tests/test_blocks_runs.py passed (65 tests). The loop bench, which calls
`unit_currents` once, was not run. The drawn ring and buffers were not part of these runs.

## Figures

Bands, trims, outcome counts, monitor trips, pulse figures and every margin_pct are equal at every corner.
The figures that moved stay within these tolerances.

| Figure | Tolerance | Moved at tt, ss_hot, ff_cold |
|---|---|---|
| bandwidth (other end, to trip) | 0.004 MHz | 20, 9, 20 |
| phase margin (other end, to trip) | 0.02 deg | 7, 2, 10 |
| kvco_mhz_per_v | 0.2 MHz/V | 6, 4, 3 |
| trip margin | 0.01 mV | 5, 0, 5 |
| lock_v | 0.1 mV | 0, 0, 2 |

| Row figure | tt before, after | ss_hot before, after | ff_cold before, after |
|---|---|---|---|
| band_hold_margin_pct | 1.24, 1.24 | 6.07, 6.07 | -1.39, -1.39 |
| bandwidth_other_end_mhz | 1.156 to 6.896, 1.156 to 6.897 | 1.551 to 4.837, equal | 1.436 to 6.572, 1.438 to 6.572 |
| phase_margin_other_end_deg | 45.11, 45.10 | 49.33, 49.33 | 47.55, 47.57 |
| vmon_trip_margin_mv | 61.63, 61.64 | 157.42, 157.42 | not measured in either |
| bandwidth_to_trip_mhz | 1.155 to 6.896, 1.155 to 6.897 | 1.548 to 4.837, equal | not measured in either |
| phase_margin_to_trip_deg | 45.11, 45.10 | 49.33, 49.33 | not measured in either |

Every row passes or fails as before.
