# Loop rows on the stored codes, K0 = 66

The model now judges its loop rows on every code that the logic can store, the gain is counted
beside the lock point over 512 cycles, the model carries the pump's charge delay and the measured
preset gates, and the transistor loop runs the stored code with the least pump current. This record
gives the runs that took those changes through the parameter files, K0, the transistor loop, the
logic and its flow. The detector and pump are their netlists extracted from the layout of
`make layout`, and every other block is a schematic. Figures marked model come from the loop model
on the parameter files that the blocks bench measured at the same corner.

## Parameter files

`make params CORNER=tt` at commit 7af56b9, and `make params CORNER=ss_hot` and `CORNER=ff_cold` on
the tree of commit 79ccc4e (K0 = 66, the pump's pulse gain measured at the nominal 800 MHz trims 2
and 3), three corners side by side with other runs beside them. The tt file does not depend on K0,
since its pulse trim (2) is the same for K0 = 76 and 66. Each run took 10 to 12 minutes.

| Corner | Pump charge delay | Pulse gain (nominal 800 MHz trim) | Preset gate fit, worst tap |
|---|---|---|---|
| tt | 4.79 ns | 1.341 | 3.37 mV rms |
| ss_hot | 5.44 ns | 1.375 | 3.26 mV rms |
| ff_cold | 3.50 ns | 1.217 | 3.46 mV rms |

## K0

With the pump's charge delay in the model, the blocks bench at tt gave 5.44 MHz and 49.91 degrees
for 500 MHz in band 7 trim 4, a code the logic can store with K0 = 76. K0 was swept in the model
over every stored code of the three new files (`python3` calls of `calibration.outcomes` and
`analysis.loop_figures`).

| K0 | Least bandwidth | Most bandwidth | Least margin |
|---|---|---|---|
| 60, 62 | 1.70 MHz (tt, 700 MHz, band 11 trim 2) | 4.35 MHz | 53.01 deg |
| 64 | 1.95 MHz (tt, 700 MHz, band 12 trim 1) | 4.35 MHz | 52.79 deg |
| 65, 66 | 2.14 MHz (ss_hot, 600 MHz, band 13 trim 1) | 4.35 MHz (tt, 500 MHz, band 7 trim 3) | 52.79 deg (ss_hot, 500 MHz, band 11 trim 3) |
| 67 to 70 | 2.14 to 2.24 MHz | 4.36 MHz | 50.64 deg (ss_hot, 600 MHz, band 13 trim 3) |
| 72 to 76 | 2.24 MHz | 5.44 MHz (tt, 500 MHz, band 7 trim 4) | 49.91 deg |

K0 = 66 is set in the model and the logic. The sweep was run again on the final files, whose
ss_hot and ff_cold pulse gains were measured at the trims that K0 = 66 gives: K0 = 65 and 66 give
2.09 to 4.35 MHz and at least 52.84 degrees, 67 and 68 fall to 50.81 degrees, and 64 gives
1.95 MHz.

## Model rows at each corner, K0 = 66

From the blocks runs above at ss_hot and ff_cold, and at tt from the model on the tt file with
K0 = 66 (the tt blocks run printed K0 = 76 figures). Every stored code is judged.

| Corner | Stored codes | Bandwidth | Least margin | Relock, 500 to 800 MHz | Random jitter at 800 MHz (estimate) |
|---|---|---|---|---|---|
| tt | 6 | 2.24 to 4.35 MHz | 53.01 deg | 1.77 us | 3.55 ps |
| ss_hot | 8 | 2.09 to 3.72 MHz | 52.91 deg | 2.52 us | 4.63 ps |
| ff_cold | 10 | 2.34 to 4.18 MHz | 52.84 deg | 1.94 us | 3.02 ps |

No stored code fails calibration at any corner. The jitter rose from 3.07, 3.83 and 2.95 ps,
because the 800 MHz trims fell to 2 at tt and ss_hot, which narrows the loop and lets more of the
ring's noise through. Its split by source is in the blocks runs' logs (ring 2.80, 4.00 and 2.52 ps).

## Transistor loop at 800 MHz

`signoff sim signoff/pll.toml loop --corner C`, tt on the tree of commit 7af56b9 (K0 = 76) in the
work tree, ss_hot (K0 = 66) and ff_cold (K0 = 76) in an export of commit 8bf5e2a, ss_hot restarted
after K0 changed. The bench enumerates the codes from its own open-loop counts and runs the one with
the least pump current. The tt counts give one code, 13/2, for either K0. The ff_cold counts give
band 9 with dcount 15 to 22, so trims 4 to 2 with K0 = 76 and 3 to 2 with K0 = 66, and the least,
trim 2, is the same code. All three runs therefore hold the codes that K0 = 66 stores.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| nominal code, code run, stored codes | | 13/2, 13/2, 1 | 15/3, 15/2, 2 | 9/4 (K0 = 76), 9/2, 3 |
| locked, before the step too | 1 | 1, 1 | 1, 1 | 1, 1 |
| static phase error | at most 100 ps | 43.7 ps | 45.9 ps | 18.3 ps |
| offset drift over the last 20 cycles | | -8.56 ps | -1.22 ps | -0.26 ps |
| reference spur | at most -32 dBc | -70.80 dBc | -74.92 dBc | -66.46 dBc |
| power | at most 12 mW at tt | 3.65 mW | 2.86 mW | 5.02 mW |
| pump current, pulse gain | | 14.87 uA, 1.341 | 11.66 uA, 1.375 | 18.99 uA, 1.230 |
| model against transistors | at most 20% | 16.00% | 13.41% | 8.60% |
| run time | | 14.6 min | 14.3 min | 19.4 min |

## Band hold and the other temperature end

`signoff sim signoff/pll.toml bandhold --corner C` at commit 79ccc4e, whose bench now measures the
pulse gain and charge delay of the drawn detector and pump itself, at the corner's temperature and
the nominal 800 MHz trim, in place of reading the committed parameter file. Each code is
calibrated at one end and judged at the other, as in the record "Loop rows at the other
temperature end".

| Corner | Band hold | Bandwidth at the other end | Least margin at the other end | Run time |
|---|---|---|---|---|
| tt | 1.24% | 1.16 to 6.90 MHz, 9 of 12 outside 2 to 5 | 45.11 deg | 3.8 min |
| ss_hot | 6.07% | 1.55 to 4.84 MHz, 2 of 13 outside | 49.33 deg | 4.1 min |
| ff_cold | -1.39% | 1.44 to 6.57 MHz, 6 of 10 outside | 47.55 deg | 6.2 min |

With K0 = 66 the codes stored cold fall to trim 1 at tt and ss_hot, and give 1.16 to 1.84 MHz hot,
while the codes stored hot give up to 6.90 MHz cold. The ring's gain at the lock point still moves
up to four times between the two ends, so the three rows stay unmet with the present ring.

## Logic and flow

`make startup` and `signoff sim signoff/pll.toml logic --corner tt` at commit 79ccc4e: 19 cases,
0 failures, 0 unknown outputs after reset. Every planted fault patch still applies. The start-up
figures are in the record "Start-up timing from the model with the register-level logic", section
"After K0 = 66".

`signoff sim signoff/pll.toml flow --corner tt` at commit 79ccc4e took 6.7 minutes with other runs
beside it: 1,466 cells on 195.5 x 195.5 um, setup slack 0.314 ns at the slow corner, hold slack
0.182 ns at the fast corner, no routing or antenna violation, and 262 registers and outputs proven
equal to synthesis.
