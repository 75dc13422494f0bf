# Drift monitor runs

The drift monitor `pll_vmon` compares vctrl with two taps of its own 360 kohm res_high_po ladder,
which is ratiometric to vdda like the bias ladder. The low comparator is an lvt nfet pair and the
high comparator a regular nfet pair, each with an lvt pfet mirror, a second stage of the mirror's
own w/l against a unit sink, and output inverters. Hysteresis comes from two short ladder segments
at the foot that the outputs switch in and out, so it is a ratio of vdda. The cell holds 32 kit
devices and 13 estimated wire capacitors. Every figure below is from schematic netlists (bias
ladder, filter and monitor), run on commit 6923413 after `make layout`.

## Method

The bench ramps vctrl through a 1 kohm source into the filter, with the bias ladder beside it for
vc_lo and vc_hi, and loads each output with a flop input and 20 fF of wire. The comparators' first
stage settles in about 120 ns, so a ramp arrives late by its rate times that. Each trip is taken
first from a 0.1 V/us ramp, and then from two runs that start just before it, at 10 mV/us and at
1 mV/us, which leaves about 0.1 mV of lag. The inside distances are measured from the bias
ladder's own taps. The kick is the step in the charge into the monitor's pin at each trip of the
first ramp, over the filter's C2 (1.76 pF), which takes it first. Nine ngspice runs make one bench
run, 27 to 32 s of wall time at ss_hot and ff_cold and about 14 s a sample at tt.

| Command | Runs | Wall time |
|---|---|---|
| `signoff sim signoff/pll.toml vmon -j 1 --corner tt --out build/signoff/vmon-tt` | -40 and 105 C, 20 mismatch samples at 27 C | 322 s |
| `signoff sim signoff/pll.toml vmon -j 1 --corner ss_hot --samples 0 --out build/signoff/vmon-ss_hot` | -40 and 105 C | 32 s |
| `signoff sim signoff/pll.toml vmon -j 1 --corner ff_cold --samples 0 --out build/signoff/vmon-ff_cold` | -40 and 105 C | 27 s |
| `signoff sim signoff/pll.toml vmon -j 1 --corner tt --samples 0 --at temp=27 --out build/signoff/vmon-dev` | 27 C | 14 s |

## Trips and current, no mismatch

"Inside" is the distance of the nearer trip of each output from the window edge, positive inside.
The low output asserts on a falling vctrl and the high output on a rising one, so the asserting
trip is the nearer one in each case.

| Corner, temperature | low inside | high inside | low, high hysteresis | supply current | with en low | kick | load on vctrl |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 19.26 mV | 19.99 mV | 4.30, 4.30 mV | 11.26 uA | 2.2 nA | 0.028 mV | 33.1 fF |
| tt, 27 C | 18.68 mV | 18.28 mV | 4.18, 4.23 mV | 10.71 uA | 3.2 nA | 0.032 mV | 32.1 fF |
| tt, 105 C | 17.69 mV | 15.54 mV | 4.03, 4.09 mV | 10.36 uA | 31.9 nA | 0.045 mV | 31.8 fF |
| ss_hot, -40 C | 17.25 mV | 18.74 mV | 4.19, 4.17 mV | 8.65 uA | 3.9 nA | 0.032 mV | 34.1 fF |
| ss_hot, 105 C | 15.51 mV | 14.80 mV | 3.99, 4.05 mV | 7.98 uA | 8.6 nA | 0.088 mV | 31.9 fF |
| ff_cold, -40 C | 21.89 mV | 22.03 mV | 4.46, 4.44 mV | 14.69 uA | 2.0 nA | 0.025 mV | 32.5 fF |
| ff_cold, 105 C | 21.24 mV | 16.31 mV | 3.88, 4.00 mV | 13.49 uA | 196.5 nA | 0.023 mV | 31.7 fF |

The asserting trips lie at 0.3098 to 0.3117 of vdda (low) and 0.6304 to 0.6317 of vdda (high). The
bias ladder's own taps move with temperature against the monitor's, since their short segments are
half contact head, whose resistance has no temperature coefficient in the kit's model: vc_lo runs
from 0.2990 to 0.3012 and vc_hi from 0.6393 to 0.6425 of vdda. The high trip's distance therefore
shrinks by 3.9 to 5.7 mV from -40 to 105 C. With en low the monitor draws only leakage, most of it
from the output gates at ff and 105 C. The load on vctrl is the two input gates and 5 fF of wire
(AC at tt: 30.7 fF at 0.81 V).

## Mismatch

Twenty samples at tt and 27 C, monitor and bias ladder both varied:

| Figure | Least | Most | Sigma | Mean less three sigma |
|---|---|---|---|---|
| low inside | 13.49 mV | 22.95 mV | 2.69 mV | 10.07 mV |
| high inside | 13.34 mV | 24.38 mV | 3.01 mV | 9.44 mV |
| low, high hysteresis | 4.01, 4.13 mV | 4.27, 4.30 mV | 0.08, 0.04 mV | |
| supply current | 9.73 uA | 11.22 uA | 0.38 uA | |

The estimates beside the devices give 3.7 mV (low) and 3.4 mV (high) of sigma from the kit's
Pelgrom coefficients: the pair (2.7 and 1.9 mV), the mirror (1.4 mV), the bias ladder's own tap
(2.1 mV) and the monitor's ladder (0.5 mV). The samples give less.

During design the same netlist was also run with 20 samples at each corner and temperature end
(commands as above with `--at temp=...`, before the commit, which changed only comments and the
rows). The mean less three sigma was 10.6 and 11.1 mV (low, high) at tt and -40 C, 9.1 and 6.7 mV
at tt and 105 C, 8.6 and 10.0 mV at ss_hot and -40 C, 6.9 and 6.1 mV at ss_hot and 105 C, 13.2 and
13.0 mV at ff_cold and -40 C, and 12.9 and 7.0 mV at ff_cold and 105 C. The largest three sigma
there was 9.5 mV (high, ff_cold, 105 C).

## Rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| vmon_low_inside | at least 11 mV | 15.51 mV | ss_hot, 105 C |
| vmon_high_inside | at least 11 mV | 14.80 mV | ss_hot, 105 C |
| vmon_low_inside_mismatch, mean less three sigma of 20 samples | at least 0 mV | 10.07 mV | tt |
| vmon_high_inside_mismatch, mean less three sigma of 20 samples | at least 0 mV | 9.44 mV | tt |
| vmon_kick | at most 0.1 mV | 0.088 mV | ss_hot, 105 C |
| vmon_current | at most 20 uA | 14.69 uA | ff_cold, -40 C |
| vmon_off_current | at most 500 nA | 196.5 nA | ff_cold, 105 C |

The mismatch rows hold three sigma of mismatch inside the window at tt. The corner rows then hold
every corner's trip at least 11 mV inside, which covers the 8.1 and 9.0 mV of three sigma at tt, the
9.5 mV of the design runs at the other corners and the Pelgrom estimates of 11.2 and 10.0 mV. The
trips already include their own hysteresis, since each row takes the nearer trip.

## Enable

One ngspice run outside the bench (tt, -40 C, vctrl at vc_mid, en rising through 1 kohm) showed
high pulsing for 0.5 ns and low for 23 ns just after en rose, while the bias node came down from
vdda, and both outputs held 0 from 25 ns on. The logic masks the monitor from hold until lock, so
such pulses do not reach the drift flag. The enable edge was not run at the other corners.

## Transistor loop with the monitor

The monitor sits in `pll_core` on the filter node, with en from the core's enable, and its outputs
leave the core as `vmon_low` and `vmon_high`, each loaded in the loop bench by a flop input and
20 fF of wire. The loop bench was run once at tt after `make layout`, detector and pump extracted,
every other block a schematic:

`signoff sim signoff/pll.toml loop -j 1 --corner tt --out build/signoff/loop-tt-vmon` on commit
6923413, 15.9 minutes of wall time (15.87 minutes by the bench), beside one vmon run at a time.

To tell a change from numerical noise, the same bench was run once more on the same tree with the
monitor replaced in the core by a plain 30.7 fF capacitor on vctrl, its AC load at tt and 0.81 V
(and 1 Mohm on each output), in the work tree only and not committed (15.3 minutes).

| Figure | Record "Loop rows on the stored codes, K0 = 66" | with the monitor | monitor replaced by 30.7 fF |
|---|---|---|---|
| code run | 13/2 | 13/2 | 13/2 |
| locked, before the step too | 1, 1 | 1, 1 | 1, 1 |
| settled before the step | | 1 | 0 (2.01 ps of drift against 2 ps) |
| static phase error | 43.7 ps | 43.80 ps | 43.69 ps |
| offset drift over the last 20 cycles | -8.56 ps | -10.17 ps | -5.93 ps |
| reference spur | -70.80 dBc | -70.8 dBc | -69.7 dBc |
| power | 3.65 mW | 3.673 mW | 3.653 mW |
| model against transistors | 16.00% | 15.71% | 16.41% |
| devices in the deck | | 1087 | 1045 |
| run time | 14.6 min | 15.9 min | 15.3 min |

The monitor adds 0.019 mW, its 10.7 uA at 1.8 V. The other figures move by no more than a linear
capacitor of the same size moves them: the static phase error by 0.1 ps, the spur by up to 1.1 dB,
the drift over the last 20 cycles by up to 2.6 ps and the model error by up to 0.4 points. These
figures change that much whenever the deck changes, since the transient's time steps follow the
circuit, so the monitor leaves the loop unchanged within that noise. The loop was not run at
ss_hot or ff_cold with the monitor. The deck's count holds the monitor's 45 elements (32 kit
devices and 13 wire capacitors) where the comparison run had 3, and two output loads of 3 elements
in both.

## Crossings

`signoff sim bench/crossings.toml vmon --corner C --out build/crossings/vmon-C` at the five
crossings of `make crossings`, on the tree of 15e3273 (run just before it was committed), which added the monitor to
`bench/crossings.toml`, five runs side by side, 16 to 19 s each. Schematic netlists.

| Crossing | low inside | high inside | hysteresis low, high | current, en high and low | kick |
|---|---|---|---|---|---|
| ss_cold (ss, 1.71 V, -40 C) | 17.25 mV | 18.74 mV | 4.19, 4.17 mV | 8.65 uA, 3.9 nA | 0.032 mV |
| ff_hot (ff, 1.89 V, 105 C) | 21.24 mV | 16.31 mV | 3.88, 4.00 mV | 13.49 uA, 196.5 nA | 0.023 mV |
| ff_low_hot (ff, 1.71 V, 105 C) | 19.67 mV | 14.26 mV | 3.50, 3.59 mV | 10.63 uA, 157.3 nA | 0.043 mV |
| ff_cold_rc_high (ff, 1.89 V, -40 C, high passives) | 20.17 mV | 20.03 mV | 4.55, 4.54 mV | 13.15 uA, 2.0 nA | 0.022 mV |
| ss_hot_rc_low (ss, 1.71 V, 105 C, low passives) | 17.15 mV | 16.45 mV | 3.82, 3.87 mV | 9.31 uA, 8.8 nA | 0.087 mV |

Every row of the monitor holds at the crossings. The least distance inside the window is 14.26 mV
(high trip at ff, 1.71 V, 105 C) against the 11 mV limit.
