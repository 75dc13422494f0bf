# Folded ring layout over its wire budget on the first pass

The folded redraw of `layout/pll_vco.tcl` (stage order 0 3 1 2, each node's link padded to four column pitches, grounded dummies filling the channel rows) first gave 25.97 to 26.53 fF on the eight nodes, summed over every capacitor on each node in the netlist of `signoff extract signoff/vco.toml pll_vco`, against a limit of 25 fF. Two parts of it were not wire at all.

The kit's MIM generator covers the whole top plate with metal4. Magic does not treat the MIM layer as a shield and couples that metal4 to the metal3 bottom plate at about 0.11 fF/um2. One generated capacitor of 3.1 x 25.04 um alone, extracted by itself, carries 8.9 fF between its plates besides its own value, and the four of a node's bank 16.7 fF. A plate of the same size with a single row of contacts at one end carries 0.15 fF. The bank is now drawn with one contact row at the end next to the switch, first across the plate's width and then only 0.6 um of it, which took the node's share to its own plates from 2.85 to 1.71 fF.

The generator also lays metal1 along the whole of every source and drain strip, so a 12 um device has 12 um of drain metal 0.21 um from its source metal: 3.17 fF on the drain of a lone 12 um pfet, 1.98 fF of it to the source. The ring devices now carry metal1 over 70% of each strip, from the end where the strip is wired, so drain and source metal overlap along 40% of the width. That took 1.5 fF from every node; the bare local interconnect beyond adds about 8 ohm to a 12 um device.

Two other changes were tried and dropped:

| Change | Mean node wire |
|---|---|
| channel rows at 0.8 um pitch (kept) | 24.86 fF |
| rows at 1.2 um, so less coupling between runs | 25.35 fF |
| rows at 0.6 um, so shorter gate and node crossings | 25.04 fF |
| no grounded dummies in the rows | 24.01 fF, spread 3.3% instead of 2.4% |

The crossings of the channel weigh more than the coupling between its rows, and the dummies stay for the symmetry. The final layout gives 23.02 to 23.62 fF with a spread of 2.5%.

The phases bench at tt without mismatch (`signoff sim signoff/pll.toml phases --corner tt --samples 0`) gives 1.135 ps of systematic spacing error on this layout, falling ph5 to ph6 the worst, against 2.376 ps on the old row. Runs lying side by side in the channel couple by up to 2.4 fF where their windows coincide (n3 and n4), so three ways of parting them were tried:

| Channel | Node wire | Spacing error at tt |
|---|---|---|
| link rows in node order (kept) | 23.02 to 23.62 fF | 1.135 ps |
| link rows ordered 6 5 7 0 1 2 3 4 to even out the phase-weighted coupling | 23.17 to 23.61 fF | 1.297 ps |
| a grounded dummy row between each two links | 25.95 to 26.49 fF | not run |
| an empty row between each two links | 24.06 to 24.94 fF, spread 3.6% | not run |

The spacings kept the same pattern under the new row order (ph1 to ph2 and ph5 to ph6 short, ph3 to ph4 and ph7 to ph0 long), so the coupling between link rows is not what sets the error, and the other two cost too much wire.
