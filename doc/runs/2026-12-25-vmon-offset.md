# Drift monitor offset and hysteresis runs

The drift monitor `pll_vmon` keeps its two comparators (an lvt nfet pair of 16/0.5 for the low
trip and a regular nfet pair of 12/0.5 for the high trip, each with a 4/4 lvt pfet mirror and a
second stage) and its 360 kohm ladder. Its two hysteresis segments at the foot of the ladder were
cut from 2.91 and 6.38 squares to 1.80 squares at twice the width (low) and 1.71 squares (high),
and the segment below the low tap grew by 4.67 squares, so the taps that set the asserting trips
stay where they were. Each segment's contact heads add a fixed 0.5 to 1 mV to its step, which the
new lengths include. Every figure below is from schematic netlists (bias ladder, filter and
monitor), run on the netlist and bench of commit 2ab2e9a after `make layout`, with the cores pinned
by `taskset -c 5-6`.

## Method

The vmon bench finds each trip as before: a 0.1 V/us ramp, then runs at 10 mV/us and 1 mV/us from
just before it. It now also reads the comparator's own tap (`reflo` or `refhi` inside the monitor)
20 ns before the output moves in the last of those runs, and prints the asserting trip less that
tap as the comparator's offset (`vmon_low_offset_mv`, `vmon_high_offset_mv`) and the tap as a
ratio of vdda (`vmon_low_tap_ratio`, `vmon_high_tap_ratio`). Since tap and trip come from the same
sample, the ladder's own mismatch stays out of the offset and shows in the tap ratios alone. The
offset includes the lag of the 1 mV/us ramp, about 0.1 mV.

| Command | Runs | Wall time |
|---|---|---|
| `signoff sim signoff/pll.toml vmon -j 2 --corner tt --out build/signoff/vmon-tt` | -40 and 105 C, 20 mismatch samples at 27 C | about 2 min |
| `signoff sim signoff/pll.toml vmon -j 2 --corner ss_hot --out build/signoff/vmon-ss_hot` | -40 and 105 C, 20 mismatch samples at 105 C | 2.0 min |
| `signoff sim signoff/pll.toml vmon -j 2 --corner ff_cold --out build/signoff/vmon-ff_cold` | -40 and 105 C, 20 mismatch samples at -40 C | 2.0 min |
| `signoff sim signoff/pll.toml vmon -j 2 --corner tt --at temp=27 --out build/signoff/vmon-base-tt` | the parent commit's netlist with this bench, 27 C, 20 samples | 112 s |
| `python3 -m pytest -q tests/test_vmon.py` | | 10 passed |

## Trips, hysteresis, kick and current, no mismatch

| Corner, temperature | low inside | high inside | low, high hysteresis | low, high offset | kick | supply current |
|---|---|---|---|---|---|---|
| tt, -40 C | 19.21 mV | 20.01 mV | 1.52, 1.56 mV | 1.33, 1.33 mV | 0.033 mV | 11.26 uA |
| tt, 27 C | 18.61 mV | 18.31 mV | 1.45, 1.51 mV | 1.47, 1.41 mV | 0.042 mV | 10.71 uA |
| tt, 105 C | 17.59 mV | 15.58 mV | 1.35, 1.41 mV | 1.75, 1.70 mV | 0.053 mV | 10.36 uA |
| ss_hot, -40 C | 17.19 mV | 18.77 mV | 1.56, 1.57 mV | 0.67, 0.97 mV | 0.041 mV | 8.65 uA |
| ss_hot, 105 C | 15.42 mV | 14.85 mV | 1.45, 1.49 mV | 0.91, 1.08 mV | 0.097 mV | 7.98 uA |
| ff_cold, -40 C | 21.83 mV | 22.05 mV | 1.52, 1.57 mV | 1.88, 1.73 mV | 0.020 mV | 14.69 uA |
| ff_cold, 105 C | 21.07 mV | 16.35 mV | 1.13, 1.23 mV | 3.15, 3.10 mV | 0.032 mV | 13.50 uA |

The 27 C row comes from `signoff sim signoff/pll.toml vmon -j 1 --corner tt --samples 0 --at temp=27`
on the same netlist. The asserting trips lie at 0.3098 to 0.3116 of vdda (low) and 0.6304 to
0.6317 of vdda (high), as before the change, and the inside distances moved by less than 0.1 mV.
The hysteresis was 3.9 to 4.5 mV before. With en low the monitor draws 2.0 to 196.5 nA, as
before. The kick at ss_hot and 105 C rose from 0.088 to 0.097 mV, although each tap now steps by
a third as much; the limit is 0.1 mV. The load on vctrl is unchanged at 31.9 to 32.5 fF.

## Mismatch

Twenty samples at each corner's own temperature, monitor and bias ladder both varied. The offset
columns give the mean, the sigma, and the mean less and plus three sigma, which the offset rows
hold within -3 and 3 mV.

| Corner | Figure | Mean | Sigma | Mean less and plus three sigma |
|---|---|---|---|---|
| tt, 27 C | low offset | 1.85 mV | 2.60 mV | -5.95 to 9.65 mV |
| tt, 27 C | high offset | 2.40 mV | 1.87 mV | -3.21 to 8.02 mV |
| ss_hot, 105 C | low offset | 1.25 mV | 2.70 mV | -6.85 to 9.34 mV |
| ss_hot, 105 C | high offset | 2.17 mV | 1.96 mV | -3.72 to 8.05 mV |
| ff_cold, -40 C | low offset | 2.29 mV | 2.53 mV | -5.30 to 9.89 mV |
| ff_cold, -40 C | high offset | 2.65 mV | 1.83 mV | -2.83 to 8.13 mV |
| tt, 27 C | low, high tap | 0.3095, 0.6299 of vdda | 0.66, 0.64 mV | |
| tt, 27 C | low, high hysteresis | 1.44, 1.51 mV | 0.029, 0.031 mV | |
| tt, 27 C | low, high inside | 18.07, 18.50 mV | 2.69, 3.01 mV | 9.99, 9.48 mV (less) |
| ss_hot, 105 C | low, high inside | 14.91, 14.83 mV | 2.71, 2.91 mV | 6.77, 6.11 mV (less) |
| ff_cold, -40 C | low, high inside | 21.27, 22.42 mV | 2.72, 3.14 mV | 13.11, 12.98 mV (less) |

The parent commit gave the same offsets at tt (1.85 and 2.40 mV mean, 2.60 and 1.87 mV sigma), so
the shorter segments do not move them. The taps' sigma is the ladder's alone and stays out of the
offset. Among the ss_hot samples the kick reaches 0.101 mV at 105 C. The kick row is held without
mismatch, at 0.097 mV there.

## Rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| vmon_low_inside | at least 11 mV | 15.42 mV | ss_hot, 105 C |
| vmon_high_inside | at least 11 mV | 14.85 mV | ss_hot, 105 C |
| vmon_low_inside_mismatch | at least 0 mV | 6.77 mV | ss_hot (9.99 mV at tt) |
| vmon_high_inside_mismatch | at least 0 mV | 6.11 mV | ss_hot (9.48 mV at tt) |
| vmon_kick | at most 0.1 mV | 0.097 mV | ss_hot, 105 C |
| vmon_current | at most 20 uA | 14.69 uA | ff_cold, -40 C |
| vmon_off_current | at most 500 nA | 196.5 nA | ff_cold, 105 C |
| vmon_low_hysteresis | at most 2 mV | 1.56 mV | ss_hot, -40 C |
| vmon_high_hysteresis | at most 2 mV | 1.57 mV | ss_hot and ff_cold, -40 C |
| vmon_low_offset_mismatch | -3 to 3 mV | missed, -5.95 to 9.65 mV | tt (every corner missed) |
| vmon_high_offset_mismatch | -3 to 3 mV | missed, -3.21 to 8.02 mV | tt (every corner missed) |

The two offset rows stand in the pending list.

## Attempts at the offset

Each attempt replaced the comparators in a work copy of `ip/pll_vmon.spice` and was not committed.
Attempts 1, 1b and 2 were run in place with `signoff sim signoff/pll.toml vmon -j 1 --corner tt
--samples 0 --at temp=27 --out build/signoff/vmon-dev`, and the samples of attempts 2 and 3 with
`signoff sim signoff/pll.toml vmon -j 2 --corner tt --at temp=27` (out folders
`build/signoff/vmon-att3-tt` and `build/signoff/vmon-attD-tt`). Attempt 3 without mismatch and
attempts 3b to 3d were run by the vmon bench script outside signoff, on the saved header of tt at
27 C and a netlist of bias, filter and the work copy, while `ip/pll_vmon.spice` was in use by the
corner runs above, so they give no sign-off figure. All are schematic.

| Attempt | Pairs (low, high) | Hysteresis | Offset sigma | Kick | Load on vctrl | Other |
|---|---|---|---|---|---|---|
| 1 | 30/5 lvt, 20/4 | current onto the first stage | not run | up to 8.4 fC (4.7 mV) | 362 fF | survey trips 20 mV late, hysteresis 8.5 and 6.8 mV |
| 1b | as 1, mirrors 1/10 | as 1 | not run | 1.1 to 3.5 fC | | survey widened to 45 mV and slow passes settled for 2 us, the bench still stopped because a slow pass began past its trip |
| 2 | 32/1 lvt, 24/1, mirrors 4/8 | ladder, 0.0009 of vdda | 1.30, 0.88 mV (means 0.73, 1.30 mV) | 0.16 to 0.20 mV | 99.5 fF | hysteresis 2.3 to 2.7 mV |
| 3 | 30/5 lvt, 24/4, cascoded, mirrors 3/16 | current | 0.77, 0.73 mV (13 samples, means -0.57, 1.80 mV) | 1.3 to 4.3 mV | 704 fF | hysteresis 3.9 to 6.8 mV, 7 of 20 samples stopped |
| 3b | as 3, first-stage outputs clamped | current | not run | 0.4 to 2.2 fC | 828 fF | hysteresis 4.0 and 2.8 mV |
| 3c | 300/0.5 lvt, 180/0.5, as 3b | current | not run | 0.2 to 2.3 fC | 914 fF | |
| 3d | as 3b, 1 pF of MIM on each tap | current | not run | 1.4 to 1.6 fC | 828 fF | |

Attempt 2 took the offset of the low comparator from 2.60 to 1.30 mV of sigma and the kick past
its row. Attempt 3 reached the sigma the rows need but loaded vctrl with 0.7 pF, 40% of the
filter's C2, and broke the kick, the hysteresis and the bench's trip search. The note on the
monitor's offset against its kick gives the cause.

## Band hold

The band-hold bench reads the asserting trips through the vmon bench's trip search, so it was run
once at tt on the same netlist: `signoff sim signoff/pll.toml bandhold -j 2 --corner tt --out
build/signoff/bandhold-tt`, 239 s. The trips read 0.5583 and 1.1351 V cold and 0.5594 and 1.1357 V
hot, vmon_no_trip met at 148.04 mV (148.08 mV in the CI run of 2e7cd62), band_hold at 2.27%, and
the drift and to-trip rows missed with the figures that the pending list already gives (1.572 to
6.294 MHz, 48.38 deg).

## Not run

The loop and crossings benches, and the band-hold bench at ss_hot and ff_cold, were not run on the
new hysteresis.
