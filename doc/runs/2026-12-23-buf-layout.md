# Phase buffer layout, sign-off of its analog configuration

The phase buffer `pll_buf` is drawn by `layout/pll_buf.tcl` from the kit's device generators in Magic. The output inverter takes the two left columns, each with one pfet finger of 3.1 um and one nfet finger of 1.5 um, and the two tap stages take one column each. Gates are joined by poly across the channel between the rows and drains by metal1, so the channel holds only the in track and the out and mid track in metal2. Rails, the nwell and both taps run the whole width of the cell and stop at its sides, so eight cells abut in a row on a 5.625 um pitch with taps at both row ends. The cell is 5.625 x 10.85 um (61.03 um2). The schematic lost its two wire estimates (1 fF on mid, 2 fF on tap), and xpo became 6.2 um wide.

## Sign-off of the drawn buffer

Run: `make layout`, then `signoff run signoff/buf.toml -j 2` on the commit "Buffer channel shortened: nfets moved up under the tracks, less wire on the ring node", which ended in SIGNOFF OPEN. DRC (Magic's full rules and the kit's KLayout deck) found no error, LVS reported "6 devices and 5 ports match", and the planted fault `buf_out_via_open` was "caught by lvs:pll_buf: ... 7 nets in the layout, 6 in the schematic". The only failure is the row `rise_fall_match`, which stands in `signoff/pending`.

The extracted wiring puts 2.04 fF on the ring node (in): 0.99 fF to vssa, 0.51 fF to out, 0.41 fF to vdda and 0.12 fF to mid. Before the channel was shortened it carried 2.49 fF.

`tests/test_buf_row.py` builds the cell and abuts eight of them with `layout/checks/pll_buf_row.tcl`, and Magic's full rules found no error in the row.

## The bench

`bench/buf_match.sp` drives two buffers, each into the mux-input load of `bench/loads.spice`, from the two nodes of one ring stage pair. The stage has the ring's devices, main inverters, latch inverters and the starving pair, and each node carries the next stage's gates and a bank capacitance. The corners of `signoff/buf.toml` put the stage at the 800 MHz lock point that the phases bench finds at each corner (tt band 12 at 1.0005 V, ss_hot band 15 at 0.7738 V, ff_cold band 9 at 0.8196 V). The bank capacitance is the MIM value of the bits that band leaves on plus 22.4 fF, the part fitted below for wire, plates and switches.

The stage was checked against the whole ring with its eight buffers and mux loads, both at 0.9 V of control, band 13 and a 40 fF bank in the stage (`signoff sim bench/dev/buf_ring.toml ring|stage --corner C --schematic`, 6.2/3 um buffer). The ring ran at 800.55, 604.48 and 1056.3 MHz.

| Figure (ps, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising minus falling delay, whole ring (ph0) | 13.16 | 7.66 | 12.83 |
| rising minus falling delay, stage of the deck | 13.17 | 7.35 | 13.58 |
| ring node rising and falling edge, 20 to 80%, whole ring | 148.8, 107.3 | 195.6, 151.9 | 110.5, 78.3 |
| node rising and falling edge, stage of the deck | 112.4, 102.9 | 137.7, 135.7 | 91.3, 80.4 |

The stage gives the ring's delay difference within 0.75 ps, although its rising edge is faster than the ring's at ss_hot. `tests/test_buf_match.py` runs the deck's measures on ideal waveforms with known delays.

## Drawn sizes

| Figure (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| buf_match_ps, extracted (row: at most 2) | 12.33 | 4.78 | 19.49 |
| rising, falling delay, extracted | 75.02, 62.70 | 83.01, 78.23 | 68.44, 48.95 |
| output rising, falling edge 20 to 80%, extracted | 58.6, 47.1 | 67.7, 55.1 | 55.7, 43.2 |
| buf_match_ps, schematic | 13.68 | 7.78 | 18.21 |
| output rising, falling edge 20 to 80%, schematic | 52.9, 43.5 | 60.7, 49.8 | 49.9, 40.6 |

The rising output edge is the later one at every corner. The figures below are rising minus falling delay on the schematic, from `signoff sim signoff/buf.toml match --corner C --schematic` with the output devices of `ip/pll_buf.spice` edited for each size.

## Attempts at 2 ps

| Attempt | Output pfet | Output nfet | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| drawn | 6.2/0.15 | 3/0.15 | 13.68 | 7.78 | 18.21 |
| 1, ratio at the middle of the two ends | 8.8/0.15 | 3/0.15 | 1.65 | -6.66 | 7.46 |
| 2, nfet sized with the pfet | 11.6/0.15 | 4/0.15 | 4.41 | -4.09 | 15.66 |
| 3, lvt pfet and a longer nfet | 6.4/0.35 lvt | 3.5/0.18 | -1.69 | 0.39 | -0.68 |

Attempt 1 centres the spread, which stays 14 ps wide between ss_hot and ff_cold. Attempt 2 makes the ff_cold end worse, because the wider nfet falls faster there and the mux load is the same. Attempt 3 holds 2 ps at the three corners on the schematic, but it loads the ring and slows the phases. Its gate area is 2.1 times the drawn one, and its rising output edge takes 61.6, 75.8 and 52.6 ps (tt, ss_hot, ff_cold) against 52.9, 60.7 and 49.9 ps. The ring's top band at vc_hi falls further, as the next table shows. None was taken, and the drawn sizes stay.

Before these attempts the search used the same deck with 0.5 of vdd of control and 40 fF at every corner, and then with the raw MIM value of each lock band. Both gave the same picture, for example 4.63, -3.39 and 6.94 ps for an 8 um pfet with the first. With ideal 200 ps ramps in place of the stage, the 6.2 um pfet gave 11.61, 4.04 and 16.32 ps and the 8.8 um pfet 3.79, -5.03 and 9.77 ps. The spread therefore belongs to the inverter and not to the edge model.

Other output stages were run on the schematic with the lock-point deck on the way to attempt 3 (rising minus falling, tt, ss_hot, ff_cold, ps): hvt pfet 8.8/0.15 with the 3 um nfet 21.9, 16.3, 33.0; lvt nfet 3/0.15 with the 8.8 um pfet 16.7, 6.3, 27.3; the 8.8 um pfet with nfets of 5/0.25, 4/0.2, 7/0.35 and 10/0.5 um gave 4.97, 0.07, 7.90; 3.70, -1.80, 6.78; 11.5, 6.4, 14.7; 17.0, 12.0, 20.9; a 10 um pfet with the 5/0.25 nfet 0.84, -4.85, 4.11; lvt pfets of 12/0.35 with the 3 um nfet -29.0, -35.9, -26.0; 6/0.35 with nfets of 5/0.25, 4/0.2 and 3.5/0.18 gave 8.06, 11.33, 5.44; 6.26, 8.77, 3.74; 1.52, 4.27, 2.25; 7/0.35 with 3.5/0.18 -6.07, -4.87, -4.67; 3.6/0.35 with 2/0.18 4.47, 8.23, 7.19. Only an lvt pfet with a short but not minimum nfet brought the two ends together, and only at about twice the gate area.

## The buffer's load on the ring

The ring with its eight buffers and mux loads was run at ss_hot, band 15 and 0.64 of vdda (`signoff sim bench/dev/buf_ring.toml ring --corner ss_top --schematic`).

| Output stage (schematic, wire estimates removed) | Ring at ss_hot, band 15, vc_hi (MHz) |
|---|---|
| 3/0.15 pfet, 3/0.15 nfet, as before the drawing | 854.55 |
| 6.2/0.15 pfet, 3/0.15 nfet, drawn | 813.06 |
| 8.8/0.15 pfet, 3/0.15 nfet, attempt 1 | 782.44 |
| 6.4/0.35 lvt pfet, 3.5/0.18 nfet, attempt 3 | 728.00 |

With the drawn buffer simulated from its extraction in `signoff/pll.toml`, `signoff sim -j 1 signoff/pll.toml bands --corner ss_hot` gave 801.44 MHz for `vco_top_mhz` at -40 C. At 105 C no band reached 800 MHz, so the bench stopped and printed nothing for `band_top`, `band_bottom` and `band_overlap` there. Band 15 at vc_hi ran 780.15 MHz on the first layout and 785.06 MHz on the present one (`--at temp=105`), read from the bench's raw file. The 6.2 um pfet therefore costs the ring its speed margin at ss_hot, and every wider or longer output stage that met the match row more closely would cost more.

## Benches of the PLL configuration with the drawn buffer

These runs had the buffer's layout key in `signoff/pll.toml`, so the ring benches held its extracted netlist. `signoff sim -j 1 signoff/pll.toml bands --corner tt` met its three rows, with `vco_top_mhz` 1048 MHz at -40 C and 971.06 MHz at 105 C. `signoff sim -j 1 signoff/pll.toml phases --corner tt` met both spacing rows: the worst of the 20 mismatch samples was 6.964 ps (3.078 ps the least), against 7.27 ps with the schematic buffers, and 0.016 ps without mismatch. The bench took about 38 minutes on one thread. Neither bench was run at ff_cold, and phases was not run at ss_hot, where the band search cannot reach 800 MHz at 105 C.
