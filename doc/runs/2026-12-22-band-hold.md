# Band codes held across temperature

The calibration chooses a band at start-up, and the PHY keeps it while the die warms or cools. The `bandhold` bench checks that choice over the whole temperature range. At each temperature end it finds the band for every rate as the calibration logic does, from fdiv counts over 64 reference cycles: the 4-step search at vc_mid, the nearer of the code and the code above, and the bracket at vc_lo and vc_hi, with the neighbour tried where the kept band does not bracket. It then measures that band at vc_lo and vc_hi at the other temperature end. The margin of a case is the distance of the rate from the nearer end of that reach, as a percent of the rate, and is negative where the rate lies outside. `band_hold_margin_pct` is the least margin of the eight cases (four rates, calibrated cold or hot), and the `band_hold` row asks for at least 0.

Every point is one run of the band deck of the `bands` bench (bias ladder, ring, eight buffers and their mux loads, vctrl on the ladder tap), 6 ns of settling and then at least 14 cycles, so a point at 800 MHz runs about 25 ns. The deck sets its own temperature with `.temp`, because the header's `.temp` outranks an `.options temp` in the deck. With the header at 27 C, band 12 at vc_hi of tt gave 822.03 MHz whether the deck said `.options temp=-40` or `.options temp=27`, and 841.76 MHz at -40 C once the deck said `.temp -40`. The row runs once for each corner with no `at` key, since a single run covers both ends, and an `at` key would run the same two-way check twice under a temperature that the figure does not rest on.

The frequency after 6 ns of settling equals the one 200 ns later to within 1 ppm: 822.0346, 822.0348 and 822.0349 MHz from windows at 6 to 36, 50 to 80 and 200 to 250 ns (tt, band 12, vc_hi), and 277.5864 MHz in all three windows up to 300 ns at ss_hot, 105 C, band 5, vc_lo.

## Runs

`signoff sim signoff/pll.toml bandhold --corner CORNER` from schematic netlists, one corner at a time with two simulations side by side, with the bias, ring and buffer cells and benches of the commit that added the bench. Each run took 1 min 44 s to 2 min 22 s of wall time and 41 to 50 points.

| Corner | Rate (MHz) | Band calibrated at -40 C | Margin at 105 C (%) | Band calibrated at 105 C | Margin at -40 C (%) |
|---|---|---|---|---|---|
| tt | 500 | 6 | 1.60 | 7 | 8.67 |
| tt | 600 | 9 | 3.34 | 10 | 5.11 |
| tt | 700 | 11 | 3.87 | 11 | 9.75 |
| tt | 800 | 12 | -0.67 | 13 | 5.27 |
| ss_hot | 500 | 11 | 10.22 | 11 | 10.66 |
| ss_hot | 600 | 13 | 9.79 | 13 | 8.94 |
| ss_hot | 700 | 14 | 9.50 | 14 | 11.15 |
| ss_hot | 800 | 15 | 10.66 | 15 | 8.97 |
| ff_cold | 500 | 0 | 0.87 | 1 | 7.40 |
| ff_cold | 600 | 4 | 1.00 | 5 | 5.98 |
| ff_cold | 700 | 7 | 1.60 | 8 | 3.20 |
| ff_cold | 800 | 9 | 1.07 | 10 | 2.74 |

| Corner | band_hold_margin_pct | Row (at least 0) |
|---|---|---|
| tt | -0.67 | missed |
| ss_hot | 8.94 | met |
| ff_cold | 0.87 | met |

## The miss at tt

At tt and -40 C, band 12 runs at 775.8 MHz at vc_mid and band 13 at 861.0 MHz, which count 62 and 68 against the target of 64, so the search keeps band 12. Band 12 reaches 681.9 to 841.8 MHz at -40 C and 646.5 to 794.7 MHz at 105 C, so 800 MHz lies 0.67% above its reach once the die is hot. Band 13 would have held it at both ends (757.9 MHz at vc_lo cold, 877.0 MHz at vc_hi hot).

Three things add up. A rate midway between two bands' vc_mid counts sits half a code step (about 5.5% near 800 MHz at tt) from the kept band's vc_mid. The tuning curve flattens towards vc_hi, so band 12 rises only 8.5% from vc_mid to vc_hi while it falls 12% from vc_mid to vc_lo. The ring slows by 5.6% from -40 to 105 C at tt (band 12 at vc_hi), 7.7% at ff_cold (band 9 at vc_hi), and less than 2.5% at ss_hot. The search keeps band 12 for every rate up to 813 MHz at tt and -40 C, which would miss by 2.25% there, and 800 MHz misses by 0.67%.

Calibrated hot, the search errs the other way and the flat top of the curve works for the design, so every hot-calibrated case holds by 2.7% or more. Only the cold calibration is short. The ring and the calibration logic were left unchanged.

The earlier record of band codes carried across temperature judged by the middle of each band's window, on the ring before its bank's hold devices were added, and gave band 12 with 1.2% for tt at 800 MHz. The hold devices have since slowed the top bands by about 4%.

At the crossings the row misses further where fast transistors meet high passives: ff at 1.89 V with high resistors and MIM gave -3.04%, with 500 MHz calibrated cold in band 4 (the record of the block benches at the crossings gives the figures).

## Attempts on the ring

Three changes of the ring's starving devices were tried on copies of the repository, with `signoff sim signoff/pll.toml bandhold` from schematic netlists and nothing else changed. None was committed, since each changes the oscillator gain on which the loop and its calibration rest, and the loop, blocks and band benches were not run on them.

| Attempt | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | floor nfet 3/0.15 to 1.5/0.15 | 5.82% | 6.62% | 2.64% |
| 2 | control nfet (lvt) 16/0.35 to 12/0.35 | 0.52% | not run | not run |
| 3 | floor nfet 3/0.15 to 2.25/0.15 | 2.22% | 7.65% | -0.52% |

A smaller floor device widens every band's reach, mostly at vc_lo, and so raises the overlap. At tt and -40 C band 12 spans 681.9 to 841.8 MHz as built, 611.9 to 831.8 MHz in attempt 3 and 492.2 to 819.7 MHz in attempt 1, so its mean gain across the window rises from 261 MHz/V by 37% and by 105%. Attempt 3 moved the miss from tt to ff_cold (600 MHz calibrated cold, band 4, and 800 MHz, band 9), because the reach above vc_mid hardly grows. Attempt 2 starves the ring harder, which lowers every band and leaves 0.52% at tt, and was not pursued. Attempt 1 holds every rate at the three corners, the least by 2.64% at ff_cold (600 MHz calibrated cold), and band 15 still reaches 853.0 MHz at vc_hi at ss_hot and 105 C (885.3 MHz as built). It doubles the ring's gain in the lower half of the window, so the trims, the loop's bandwidth and phase margin, the ring's start at its slowest setting and the crossing of fast transistors with high passives must all be measured again before it can replace the floor device.
