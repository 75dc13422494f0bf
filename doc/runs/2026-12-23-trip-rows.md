# Loop rows held out to the drift monitor's trips

The drift monitor marks every rate stale when vctrl crosses one of its asserting trips in lock, so
the lock point of every code that the logic can store must stay inside those trips from -40 to
105 C, and the loop rows must hold anywhere between the lock point and a trip. The bandhold bench
now gives three figures for this beside its band hold and other-end figures, which it prints as
before. The tuning curves, pump currents and filter come from schematic netlists and the drawn
detector and pump after `make layout`, and the bandwidth and phase margin come from the loop model
(`analysis.loop_figures`) on those measurements.

## Method

The asserting trips of `pll_vmon` (low on a falling vctrl, high on a rising one) are measured at
-40 and 105 C with the vmon bench's own ramps and refinement passes, the deck given a `.temp` line
for each end. This adds ten ngspice runs, about 10 s a temperature on one thread.

For each stored code, the lock point is the vctrl at which the band's curve gives the rate, at the
calibration end and at the other end, each from the five taps and two control points 20 mV either
side of the lock point. vmon_trip_margin_mv is the least distance of those two lock points inside
the trips measured at the same end, negative past a trip.

bandwidth_to_trip_mhz and phase_margin_to_trip_deg take the loop locked on the band's own curve at
three points at each end: the lock point, and each trip, where the curve (with a control point
added at the trip) is shifted along vctrl so that it gives the rate there. The pump's unit currents
are measured at that vctrl and the filter at that end. The lowest and highest bandwidth and the
lowest phase margin over all points of all codes are printed. Points between the lock point and a
trip are not evaluated. A code that misses its rate at either end, or whose trips fail, gets no
trip figures, and the three rows are then left unmeasured at that corner.

## Runs

Every run was made after `make layout`, with one other short run beside it at most.

| Command | Commit | Bench time |
|---|---|---|
| `signoff sim signoff/pll.toml bandhold --corner tt --out build/signoff/bandhold-before-tt` | 8b71883 (before the change) | 4.09 min |
| `signoff sim signoff/pll.toml bandhold --corner tt --out build/signoff/bandhold-tt` | e5f9a59 | 5.82 min |
| `signoff sim signoff/pll.toml bandhold --corner tt --out build/signoff/bandhold-tt2` | tree of 79988c1 (before its failure note) | 6.12 min |
| `signoff sim signoff/pll.toml bandhold --corner ss_hot --out build/signoff/bandhold-ss_hot` | 79988c1 | 6.38 min |
| `signoff sim signoff/pll.toml bandhold --corner ff_cold --out build/signoff/bandhold-ff_cold` | 79988c1 | 7.58 min |
| `signoff sim signoff/pll.toml bandhold --corner tt --out build/signoff/bandhold-tt` | tree of the commit that passes the temperature to the vmon deck directly | 6.0 min, the trips (0.5584, 1.1351, 0.5595 and 1.1357 V) and every row figure as in the run of 79988c1 |

The first tt run at e5f9a59 took the loop figures at the lock point from the curve with the trip
points added, which read 6.853 MHz and 45.27 deg for the worst code where the other end gives
6.896 MHz and 45.11 deg. Its figures are not used.

The bench took 4.09 minutes at tt before the change and 6.12 to 7.58 minutes after it, by its own
bandhold_minutes line. The monitor's trips took about 10 s a temperature in the hand run below.
The rest is the control points at the trips and at the calibration end's lock points, and the pump
runs at each trip, which were not timed one by one.

## Monitor trips

Asserting trips in volts, measured by the bench.

| Corner | Low, -40 C | High, -40 C | Low, 105 C | High, 105 C |
|---|---|---|---|---|
| tt | 0.5584 | 1.1351 | 0.5595 | 1.1357 |
| ss_hot | 0.5298 | 1.0780 | 0.5306 | 1.0783 |
| ff_cold | 0.5870 | 1.1922 | 0.5892 | 1.1939 |

At 1.8 V, the tt trips are 0.3102 and 0.6306 of vdda at -40 C and 0.3108 and 0.6309 at 105 C,
inside the spread that the vmon record gives. The bench's trip function was also run once by hand
at tt and 27 C, outside signoff, on the netlists of
`signoff sim signoff/pll.toml vmon -j 1 --corner tt --samples 0 --at temp=27 --out build/signoff/vmon-dev`
(14 s), and gave 0.31047 and 0.63072 of vdda in 9.7 s, the vmon bench's own figures at that point.

## Figures

Codes are named by rate, band, trim and the end at which they were stored. The bandwidth and phase
margin are the worst over the lock point and both trips at both ends.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stored codes with trip figures | 12 of 12 | 13 of 13 | 10 of 18 |
| vmon_trip_margin_mv | 61.63 (700 MHz, b11 t2, -40 C) | 157.42 (500 MHz, b12 t1, -40 C) | not printed (84.02 over 10 codes) |
| bandwidth_to_trip_mhz, lowest | 1.155 (700 MHz, b11 t2, -40 C) | 1.548 (700 MHz, b14 t1, -40 C) | not printed (1.433 over 10 codes) |
| bandwidth_to_trip_mhz, highest | 6.896 (800 MHz, b13 t4, 105 C) | 4.837 (800 MHz, b15 t3, 105 C) | not printed (6.572 over 10 codes) |
| phase_margin_to_trip_deg | 45.11 (800 MHz, b13 t4, 105 C) | 49.33 (800 MHz, b15 t3, 105 C) | not printed (47.50 over 10 codes) |
| bandwidth_other_end_mhz, for comparison | 1.156 to 6.896 | 1.551 to 4.837 | 1.436 to 6.572 |
| phase_margin_other_end_deg, for comparison | 45.11 | 49.33 | 47.55 |

At ff_cold the 600, 700 and 800 MHz codes stored at -40 C in bands 4, 7 and 9 do not reach their
rate at 105 C, the same codes that miss band_hold there. They have no lock point at that end, so
the three trip figures are not printed at ff_cold and the rows fail as not measured. A loop on such
a code would run into vc_hi and the monitor would trip, so the no-trip row is not met there either.

Where every code has its lock points, the monitor does not trip from drift alone, with at least
61.6 mV to spare at tt. The figures to the trips, which also take the calibration end's lock point,
are lower than the other end's by at most 0.003 MHz at tt and ss_hot, with the same phase margin.
At ff_cold the measured codes give 1.433 MHz and 47.50 deg against 1.436 MHz and 47.55 deg at the
other end. All three rows are unmet and stand in the pending list.
