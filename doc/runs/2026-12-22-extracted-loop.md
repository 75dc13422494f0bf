# Loop on the drawn detector and pump

These runs put the drawn `pll_pfd` and `pll_cp` into the sign-off configuration (the `layout` keys in `signoff/pll.toml`), so every bench that holds them simulates the netlist that signoff extracts from the GDS of `make layout`, capacitance only. The other six blocks stay schematic. Each run is `signoff sim signoff/pll.toml BENCH --corner CORNER`, several side by side on eight cores.

## First runs, K0 = 101

With the commit that added the layout keys and K0 still 101, the blocks bench (build/lead/blocks-*-ext) gave a pulse gain of 1.26, 1.41 and 1.22 at tt, ss_hot and ff_cold, and the model's bandwidth 3.52 to 5.20, 4.22 to 5.41 and 4.60 to 5.59 MHz, so loop_bandwidth missed at every corner. K0 = 76 was then set from the model on those parameter files (see the failure note on the drawn pump's pulse gain).

With K0 = 76 and the calibrated trims 3, 2 and 3, the loop bench (build/lead/loop-*-ext) locked at every corner with static phase errors of 29.8, 59.6 and 5.7 ps, but model_agreement was 9.0, 18.3 and 18.5%, because the bench built its model with a pulse gain of 1. The bench now measures the pulse transfer at its own trim.

## Present design

Commit "Buffer output nfet as wide as the pfet for phase matching; the loop bench measures the pump's pulse transfer at its own trim beside the loop run and gives it to the model; parameter files made again", with the ss_hot pulse bench at trim 3 from the commit after it. K0 = 76.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lock | 1 | 1 | 1 | 1 | loop |
| static phase error | at most 100 ps | 32.8 ps | 59.3 ps | 3.3 ps | loop |
| reference spur | at most -32 dBc | -67.7 dBc | -72.5 dBc | -65.9 dBc | loop |
| power | at most 12 mW at tt | 3.67 mW | 2.87 mW | 5.04 mW | loop |
| model against transistors | at most 20% | 15.5% | 12.2% | 4.9% | loop |
| pulse gain at the loop's trim | | 1.317 | 1.421 | 1.217 | loop |
| calibrated 800 MHz codes (band, trim) | | 13, 3 | 15, 3 | 9, 3 | loop |
| loop run | 30 min | 14.4 min | 28.7 min | 18.0 min | loop |
| bandwidth N = 5 / 6 / 7 / 8 | 2 to 5 MHz | 3.94 / 4.18 / 2.09 / 4.26 | 2.66 / 3.08 / 2.16 / 3.22 | 2.68 / 2.70 / 3.13 / 2.96 | blocks (model) |
| phase margin, worst rate | at least 50 deg | 56.68 | 57.58 | 56.20 | blocks (model) |
| relock 500 to 800 MHz | at most 4 us | 1.69 us | 2.54 us | 1.49 us | blocks (model) |
| pump settling after 600 ps | at most 3 cycles | 2 | 2 | 1 | blocks |
| pump zero offset, pulse bench | | -33.2 ps | -62.6 ps | -2.3 ps | blocks |
| detector reset overlap | | 243.9 ps | 307.0 ps | 196.3 ps | blocks |
| fastest band at vc_hi, worse end | at least 800 MHz | 1060.0 | 854.1 | 1279.9 | bands |
| slowest band at vc_lo, worse end | at most 500 MHz | 306.3 | 208.8 | 436.2 | bands |
| least band overlap | at least 10% | 41.8% | 35.6% | 46.7% | bands |
| phase spacing, no mismatch | at most 8 ps | 0.007 ps | 0.012 ps | 0.010 ps | phases |
| phase spacing, 20 mismatch samples at tt | at most 8 ps | 7.275 ps (mean 5.1) | | | phases |
| band hold | at least 0% | 1.09% | 6.07% | -1.39% | bandhold |
| bank drift | at most 0.05% | 0.0006% | 0.0003% | 0% | drift |
| ring start | 1 | 1 | 1 | 1 | latch |

The loop runs at tt and ff_cold were first started beside the ss_hot one, twenty mismatch samples of the phases bench and the band, drift and blocks runs, eleven simulations on eight cores, and both were stopped by signoff's 30-minute limit, while ss_hot finished in 28.7 minutes. Run again beside one another and the phases samples, they took 14.4 and 18.0 minutes. The ss_hot figures are from the first run, whose bench ran the pulse sweep after the loop rather than beside it, with the same decks.

The band hold misses at ff_cold, where each rate calibrated at -40 C falls 0.59 to 1.39% outside its band's reach at 105 C. The ring with the narrower buffer nfet missed at tt instead (-0.67%, see the band-hold record).

The lowest bandwidth, 2.09 MHz at N = 7 and tt, comes from a lock point at vc_mh, where the tuning curve flattens while the trim reads the gain between vc_ml and vc_mh.

`doc/lock_tt.png` and `doc/step_tt.png` are drawn from the tt loop run above (build/lead/r3/loop-tt).
