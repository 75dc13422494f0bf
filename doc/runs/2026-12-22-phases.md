# Phase spacing with mismatch and whole mux loads

The `phases` bench holds the ring, the eight phase buffers wired as in the core (ph(k) from ring node n(k+4)), and the real divider at modulus 8 on tap0 with 10 fF of tap wire and 15 fF on fdiv. Every phase carries 20 fF of wire and four whole `sky130_fd_sc_hd__mux4_1` cells from the kit netlist, loaded on A0 with S0 and S1 at ground, so A0 is the selected input, and A1 to A3 at ground. Each mux output carries 5 fF. vctrl and the four band lines are driven through 1 kohm, vctrl with 2 pF beside it.

The band comes from the drift bench's search at 0.47 of vdda, and the drift bench's secant steps give a first control voltage. The phases deck then takes secant steps of its own, starting from the slope of one more drift run 10 mV higher, until ph0 runs within 0.05% of 800 MHz (four runs at most, or the bench fails). Each run starts from rest with the ring nodes, vctrl and the band lines set, settles for 20 ns and then runs 22.5 cycles with `method=trap` and a 6.25 ps step (200 steps a cycle). Spacings are taken at 0.9 V on the ph nodes, rising to rising and falling to falling, cycle by cycle over 20 cycles, and `spacing_error_ps` is the largest distance of any single spacing from 156.25 ps. Every run below is `signoff sim signoff/pll.toml phases` from schematic netlists, on the cells of "Phases bench: ring, eight buffers, four mux4_1 loads on every phase and the divider, judged per cycle against 156.25 ps; it replaces the spacing bench".

## Corners, no mismatch

| Corner | Band | vctrl (V) | Secant runs | Frequency (MHz) | Rising (ps) | Falling (ps) | spacing_error_ps | Wall time (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 1.0005 | 1 | 800.09 | 0.019 | 0.018 | 0.019 | 2.2 |
| ss_hot | 15 | 0.77384 | 2 | 799.97 | 0.008 | 0.010 | 0.010 | 3.5 |
| ff_cold | 9 | 0.81963 | 2 | 799.97 | 0.007 | 0.006 | 0.007 | 4.2 |

The row `phase_spacing_corners` holds at the three corners. Nearly all of the error left is the frequency's distance from 800 MHz, since a spacing of period/8 at 800.09 MHz is 156.23 ps. The spread of one spacing from cycle to cycle was at most 0.001 ps, so the divider's load on tap0 does not show.

## Mismatch samples at tt

`--samples 20 -j 2` took 36.6 minutes of wall time for the 20 samples and the nominal run, two at a time, or 71.5 processor minutes in all. Eleven of the 20 samples needed a second secant run on the phases deck, and every final frequency was within 799.96 to 800.39 MHz. The spread of one spacing from cycle to cycle was at most 0.053 ps in any sample.

| Sample | spacing_error_ps | Worst pair | Edge | Sample | spacing_error_ps | Worst pair | Edge |
|---|---|---|---|---|---|---|---|
| 1 | 5.573 | ph5 to ph6 | rising | 11 | 6.103 | ph4 to ph5 | falling |
| 2 | 8.620 | ph2 to ph3 | falling | 12 | 8.329 | ph2 to ph3 | falling |
| 3 | 5.714 | ph4 to ph5 | falling | 13 | 5.301 | ph5 to ph6 | rising |
| 4 | 4.919 | ph5 to ph6 | falling | 14 | 4.119 | ph7 to ph0 | rising |
| 5 | 4.825 | ph4 to ph5 | falling | 15 | 3.793 | ph3 to ph4 | falling |
| 6 | 6.652 | ph7 to ph0 | rising | 16 | 7.494 | ph7 to ph0 | falling |
| 7 | 5.405 | ph1 to ph2 | falling | 17 | 4.439 | ph6 to ph7 | falling |
| 8 | 7.149 | ph7 to ph0 | falling | 18 | 8.425 | ph4 to ph5 | falling |
| 9 | 9.727 | ph6 to ph7 | falling | 19 | 4.774 | ph6 to ph7 | rising |
| 10 | 7.376 | ph3 to ph4 | falling | 20 | 6.133 | ph3 to ph4 | rising |

The worst is 9.727 ps (sample 9), the mean 6.24 ps and the median 5.91 ps, and four samples (2, 9, 12, 18) exceed 8 ps, so the row `phase_spacing` is missed. The worst pair falls on every pair but ph0 to ph1, and the systematic part is 0.019 ps, so the error is random. Falling edges of the phases set the worst in 14 samples. The largest rising-edge error of any sample was 6.652 ps and the largest falling-edge error 9.727 ps.

The saved waveforms were split into the ring's part and the buffers' part. The ring's part is the spacing of the ring nodes that drive the buffers, each crossing its own mid-swing (about 1.02 V, because the starved low level sits near 0.25 V), and the buffers' part is each buffer's delay from that crossing to its ph crossing, less the mean of the eight. Over the 20 samples the standard deviations were as follows.

| Edge at ph | Spacing at ph (ps) | Ring spacing (ps) | Buffer delay (ps) |
|---|---|---|---|
| rising | 2.61 | 1.80 | 1.06 |
| falling | 3.30 | 1.64 | 1.60 |

A spacing takes the difference of two buffer delays, so the buffers add about 1.5 ps (rising) and 2.3 ps (falling) of deviation to the ring's 1.6 to 1.8 ps. The falling edge of a phase is pulled down by the buffer's 1.5 um nfet, the smallest device on the path, and it follows the ring node's rising edge. The limit is 2.4 standard deviations of the falling spacing and 3.1 of the rising one, so a few of the 320 spacings in 20 samples are expected beyond it, as found.

## Buffer widths tried on two samples

Plain ngspice runs in `build/phases/attempt/` took the final decks of samples 2 and 9, with their headers and seeds, and changed only the output inverter of `pll_buf` in a copy of the cell netlist. The netlist keeps its devices and their order, so the same sample's mismatch draws apply, scaled by the new areas. vctrl was left at the sample's value, so the frequency moved, and these runs are judged against the period over 8 at their own frequency. They are not sign-off figures.

| Output inverter | Sample 2 frequency (MHz) | Sample 2 worst (ps) | Sample 9 frequency (MHz) | Sample 9 worst (ps) |
|---|---|---|---|---|
| 3 / 1.5 um as committed | 799.99 | 8.622 | 800.20 | 9.687 |
| 6 / 3 um | 745.21 | 6.341 | 750.95 | 5.875 |
| 3 / 3 um (nfet doubled only) | 774.22 | 6.177 | 777.69 | 6.014 |

Doubling the nfet alone gave nearly all of the gain at 3 to 3.2% of frequency, against 6.2 to 6.8% for doubling both devices. The same copies with the nfet doubled were then run for all 20 samples, each at its own final vctrl (774.2 to 777.9 MHz). The worst was 6.870 ps (sample 6, rising edges, ph7 to ph0) and the mean 5.18 ps, with no sample beyond 8 ps, against 9.687 ps and 6.24 ps for the same decks with the committed buffer judged the same way. Rising edges now set the worst in 13 samples, and seven samples came out 0.13 to 0.85 ps worse than with the committed buffer, all of them samples whose worst stayed under 7 ps.

The cell was not changed, so `bands`, `latch`, `drift`, the loop and this bench were not run with either width at 800 MHz.
