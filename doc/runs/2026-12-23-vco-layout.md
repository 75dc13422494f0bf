# Ring oscillator layout, sign-off of its analog configuration

The ring oscillator `pll_vco` is drawn by `layout/pll_vco.tcl` from the kit's device generators and the kit's MIM generator `sky130_fd_pr__cap_mim_m3_1`. Eight identical stage columns sit at a 7 um pitch. Each column holds its stage's ring and latch pfets above the node bundle, its ring and latch nfets and one 8 um unit of the control device below it, and its node's four bank capacitors stacked underneath with their switches and holds beside them. The eight nodes run on metal2 tracks 56.7 um long between two grounded vssa shield tracks. Every drain stub (metal1), gate stub (metal3) and node spine (metal3) crosses the whole bundle and drops a via only on its own track, so every node sees the same wiring. The band decode and the floor-current device sit at the left end. The shapes are drawn by procedures in `layout/lib/shapes.tcl`, and every size is in one table at the top of the script.

The schematic was resized for the drawn wiring and lost every estimated wire load (cvsn, cbandb0 to cbandb3, the 32 bottom-plate estimates cbp and the 8 node loads cwn).

| Devices | Before | Now |
|---|---|---|
| ring pfets xmp0 to xmp7 | 6 / 0.15 | 12 / 0.15 |
| ring nfets xmn0 to xmn7 | 3 / 0.15 | 6 / 0.15 |
| latch pfets xlp0 to xlp7 | 3 / 0.15 | 6 / 0.15 |
| latch nfets xln0 to xln7 | 3.75 / 0.15 | 7.5 / 0.15 |
| control xmctl (lvt) | 16 / 0.35 | 64 / 0.35, drawn as 8 units of 8 um |
| floor current xmfix | 3 / 0.15 | 6 / 0.15 |
| bank capacitors, bits 0 to 3 (w x l) | 2.1 x 2.1, 4.2, 8.4, 16.8 | 3.1 x 3.13, 6.26, 12.52, 25.04 |

Switches (1.1, 2.2, 4.4 and 8.8 um), holds (0.42 um) and the band decode kept their sizes.

## Runs

On commit 9f4f4d0 ("Ring oscillator sign-off: top band row on the drawn block, planted open via on a node track"):

```
make layout
signoff run signoff/vco.toml -j 2
for c in tt ss_hot ff_cold; do signoff sim signoff/vco.toml top --corner $c --schematic --out build/signoff/vco-top-sch-$c; done
```

`signoff run` ended in SIGNOFF PASS (DRC 11 s, the row's six runs 23 s, the fault 3 s). Magic's full rules and the kit's KLayout deck found no error, Netgen matched the 145 devices uniquely, and the planted fault `tests/faults/vco_output_via_open.patch` was caught by LVS ("port n3 lacks 2 nfet_01v8 source/drain, 2 pfet_01v8 source/drain"). The cell is 67.00 x 87.82 um (5883.9 um2 by signoff). The same `signoff run` on commit 2891c5d, the last before the `[[cell]]` entry, ended in SIGNOFF PASS with the same figures.

## Extracted wiring

Capacitance only. The wiring totals 797.9 fF.

| Net | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 | vsn |
|---|---|---|---|---|---|---|---|---|---|
| C (fF) | 55.77 | 56.20 | 56.19 | 56.94 | 56.14 | 56.17 | 56.19 | 56.28 | 53.65 |

Of n2's 56.19 fF, 20.2 fF couple to its own bank's bottom plates, 13.5 fF to the neighbouring tracks n1 and n3, 12.1 fF to the supplies and 3.4 fF to vsn.

## Top band

Band 15 at the vc_hi tap of a copy of the bias cell's resistor ladder, each node loaded by a phase buffer (output pfet as two 3.1 um fingers, nfet 3 um, with its two-stage tap) and the mux load of `bench/loads.spice`. The deck is `bench/vco_top.sp`, ten periods after 6 ns. The row asks at least 800 MHz.

| Corner, temperature | Extracted (MHz) | Schematic (MHz) | Extracted / schematic | vc_hi (V) |
|---|---|---|---|---|
| tt, -40 C | 1054.0 | 1697.7 | 0.621 | 1.155 |
| tt, 105 C | 1008.5 | 1573.8 | 0.641 | 1.151 |
| ss_hot, -40 C | 812.1 | 1313.2 | 0.618 | 1.097 |
| ss_hot, 105 C | 830.5 | 1300.3 | 0.639 | 1.093 |
| ff_cold, -40 C | 1343.6 | 2159.0 | 0.622 | 1.214 |
| ff_cold, 105 C | 1169.4 | 1821.4 | 0.642 | 1.210 |

The row is met by 12.1 MHz at ss_hot and -40 C, its worst case. The schematic carries no wire at all.

The first run of the deck stopped at 18 ns and its last measure found no eleventh rising edge at ss_hot. The run now lasts 24 ns.

## Band bench with the drawn ring

With the `[[cell]]` entry of `pll_vco` in `signoff/pll.toml` (the commit after this record), the band bench simulates the extracted ring with the schematics of `pll_bias` and `pll_buf` (3 um output pfet). Signoff labels these runs "on the schematic" because of those two blocks:

```
make layout
signoff sim -j 1 signoff/pll.toml bands --corner tt --out build/signoff/bands-tt
signoff sim -j 1 signoff/pll.toml bands --corner ss_hot --out build/signoff/bands-ss_hot
```

| Corner, temperature | band 15 at vc_hi (MHz) | band 0 at vc_lo (MHz) | band overlap (%) | band 2 at vc_hi (MHz) | band 8 at vc_hi (MHz) |
|---|---|---|---|---|---|
| tt, -40 C | 1078.9 | 273.5 | 53.07 | 390.32 | 559.96 |
| tt, 105 C | 1034.2 | 270.08 | 53.92 | 384.56 | 548.76 |
| ss_hot, -40 C | 829.99 | 184.11 | 52.36 | 272.87 | 398.69 |
| ss_hot, 105 C | 850.52 | 195.22 | 52.81 | 287.74 | 418.89 |

Every row of the bench was met. The bench was not run at ff_cold.

The band bank swap fault was checked by hand in a copy of the tree with `tests/faults/band_bank_swap.patch` applied: `make layout` drew it with no DRC error, `signoff extract signoff/vco.toml pll_vco` matched it, and `signoff sim -j 1 signoff/pll.toml bands --corner tt` missed the band overlap row at -102.86 % (-40 C) and -97.68 % (105 C), with band 4 at vc_lo at 297.13 MHz under band 3 at 349.91 MHz (105 C).

## Renamed ring devices

The noise bench names the extracted ring's devices after their schematic roles from the nets each joins (`schematic_names` in `bench/noise.py`, tested by `tests/test_ring_names.py`), so its tables find the ring and tail devices as before. The eight control units become xmctl0 to xmctl7. On the extraction of this record all 145 devices took distinct roles that cover the schematic's names, and the top band deck at tt and -40 C gave the same 1054.01 MHz with the renamed netlist in plain ngspice. The noise bench itself (the blocks bench) was not run.

## Wider track pitch, tried and not taken

In a copy of the tree the node tracks were drawn 0.2 um wide at a 1.0 um pitch (in place of 0.32 um at 0.7 um), ending 0.8 um past the last node spine, with every row below the bundle moved down by the 2.7 um that the bundle grew. `make layout` gave no DRC error, `signoff extract signoff/vco.toml pll_vco` matched, and `signoff sim signoff/vco.toml top --corner ss_hot` gave 818.2 MHz at -40 C and 835.65 MHz at 105 C (0.75% and 0.6% faster), with 53.42 to 54.53 fF on each node and 792.4 fF of wiring. Coupling to the neighbouring tracks fell from 6.7 to 5.1 fF a side, while the bank's bottom plates, which follow the node through their capacitors at band 15, still carry 6.46 fF to vssa for bit 3 alone. The gain was too small to redo the records, so the layout kept the 0.7 um pitch.
