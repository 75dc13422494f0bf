# Ring oscillator layout against the MIM and wide-metal rules

The first run of `layout/pll_vco.tcl` placed each column's hold 0.7 um and its switch 1.8 um from the column edge, the capacitor's plate 0.2 um left of its MIM layer at 2.95 um, and the four capacitors of a column 1.0 um apart in metal3. Magic's full rules reported 164 errors of five kinds, in the areas counted below:

| Rule | Areas | Cause |
|---|---|---|
| subcell overlap | 504 | The kit generator draws the bottom-plate via3 strip on the right of the plate even with `bconnect 0`, so the plate reaches 2.48 um right of the capacitor's centre and ran over the next column's hold pad. |
| capm.11 | 80 | A capacitor's MIM layer lay 1.2 um from the plate of the capacitor above, under the 1.34 um to unrelated metal3. |
| met1.2 | 42 | The switch's plate via sat below the hold's source bar and left a 0.065 um notch in metal1. |
| met3.6 | 12 | The 0.4 um metal3 pad under the hold's via3 was below the minimum area. |
| diff/tap.10 | 11 | The nwell ended 0.08 um past the well tap at the left end. |

The capacitors are now 1.4 um apart, the holds and switches sit at 1.55 um and 2.6 um, the switch's plate via is level with the hold's bar, the via3 pad is 0.4 x 0.6 um, and the nwell runs 0.3 um past the tap. The second run reported 28 errors of met3.3d in 84 areas, because the hold pad was 0.35 um from the previous column's plate, which is wider than 3 um and needs 0.4 um. The hold moved 0.02 um to the right, and the third run was clean, as was the kit's KLayout deck under `signoff run signoff/vco.toml`.
