# Ring bank hold devices and two-stage taps

The ring's bank gained a hold nfet across every capacitor (32 devices), and every phase buffer a second tap stage with its wire (24 devices), so the loop deck grows by 56 devices. The runs below are `signoff sim signoff/pll.toml BENCH --corner CORNER --at temp=T` from schematic netlists, one bench at a time, with the committed cells of "Two-stage tap in every phase buffer, so the divider's load sits one stage from the ring; phase spacing bench". The figures before the change come from the same benches run on a copy holding the earlier pll_vco and pll_buf.

## Bank drift

`drift` searches the band at 0.47 of vdda as the calibration does, sets vctrl through 1 kohm for 800 MHz by secant steps, and then makes two runs of 3 us, one from start and one after a change out of the complement code at 100 ns, both with a 20 ps step. The drift is the change of the mean frequency from a 50 ns window 100 ns after the event to one ending 3 us after it.

| Corner | Temperature | Band | vctrl (V) | After start (%) | After the change (%) | drift_pct |
|---|---|---|---|---|---|---|
| tt | -40 C | 12 | 0.9229 | -0.0000 | 0.0000 | 0.0000 |
| tt | 105 C | 13 | 0.8013 | 0.0001 | 0.0006 | 0.0006 |
| ss_hot | -40 C | 15 | 0.7809 | 0.0000 | -0.0000 | 0.0000 |
| ss_hot | 105 C | 15 | 0.7767 | 0.0001 | -0.0000 | 0.0001 |
| ff_cold | -40 C | 9 | 0.8229 | -0.0002 | 0.0000 | 0.0002 |
| ff_cold | 105 C | 10 | 0.8291 | 0.0001 | 0.0002 | 0.0002 |

The earlier bank gave 0.4553% after start and 0.4962% after the change at ss_hot and 105 C (band 15, vctrl 0.721 V). Its run at -40 C was stopped and gave no figure. A 60 ns run at ss_hot and 105 C in band 15 saved two bottom plates: the msb plate of n0 swung from 0.229 to 1.575 V and the lsb plate from 0.225 to 1.563 V, while n0 swung from 0.222 to 1.730 V. One drift run took 6.5 to 7.5 minutes of wall time with two simulations side by side.

A guard that refuses a control point more than 1% from 800 MHz was added to the bench after these runs. Every run above started within 0.01% of 800 MHz.

## Bands

| Figure | tt -40 | tt 105 | ss -40 | ss 105 | ff -40 | ff 105 |
|---|---|---|---|---|---|---|
| vco_top_mhz | 1185.1 | 1100.5 | 907.4 | 885.3 | 1478.5 | 1330.9 |
| vco_bottom_mhz | 310.7 | 300.8 | 208.0 | 211.3 | 443.6 | 418.5 |
| band_overlap_pct | 38.5 | 39.9 | 32.4 | 34.8 | 43.3 | 43.3 |
| kvco_mhz_per_v | 202.3 | 304.3 | 548.7 | 405.1 | 297.4 | 227.4 |

Against the first CI run, the top band is about 4% slower at every point, because each hold device adds its channel and junctions to an off capacitor, and the bottom band is 0.5 to 0.7% slower. The overlap rose by 3 to 4 points. The band rows hold at every point.

## Ring start

`latch` now runs 100 ns after release. ring_cycles was 31 and 30 at tt, 21 and 21 at ss_hot, and 44 and 42 at ff_cold (-40 C, then 105 C), and ring_starts was 1 at all six points. With the earlier 50 ns run, ss_hot gave exactly 10 cycles, the bench's least count, both with the new bank and (11 and 10) with the earlier one.

## Phase spacing

`spacing` runs the ring, eight buffers, the mux-input loads and the real divider at modulus 8 on tap0 (10 fF of tap wire, 15 fF on fdiv), with no mismatch, for 95 ns with a 5 ps step. Spacings are mean rising-to-rising and falling-to-falling times over the edges after 40 ns (about 44 cycles), from ph(k) to ph(k+1), and the worst is the larger of the two edge kinds.

| Corner | Band | Frequency (MHz) | Earlier worst (ps) | Earlier longest and shortest (ps) | Now worst (ps) |
|---|---|---|---|---|---|
| tt | 12 | 800.1 | 1.345 | ph3 to ph4 157.30, ph7 to ph0 154.64 | 0.002 |
| ss_hot | 15 | 801.3 | 3.181 | ph3 to ph4 158.86, ph7 to ph0 152.53 | 0.004 |
| ff_cold | 9 | 801.3 | 0.553 | ph3 to ph4 156.55, ph7 to ph0 155.47 | 0.002 |

## Planted bank fault

On a copy with `tests/faults/band_bank_swap.patch` applied, `bands` at ss_hot and 105 C gave band_overlap_pct -151.7 (band 3 from 280.8 MHz, band 4 from 231.9 MHz), so the band_overlap row missed, while vco_top_mhz 889.0 and vco_bottom_mhz 211.6 still met their rows. The clean tree gave 34.8 at the same point. The other corners were not run with the patch.
