# Equivalence checks that match internal net names

After resynthesis the routed netlist of `pll_ctrl` was compared with the synthesized one. eqy, set up as the flow's own equivalence step sets it up, proved 1,331 of 1,383 partitions and failed 52 (band, band_keep, band_other, threshold, dcount, the fdiv count, n_sel, rate_cal), some with counterexamples at the first step. `equiv_make` on every common name left 17 points unproven, and 331 on a routed run without resynthesis. Both match internal nets by name. The resizer swaps the pins of commutative gates and resynthesis gives new logic old net names, so equal names need not carry equal functions, and a partition cut at such a net is compared with free inputs that the circuit never presents.

`flow/equivalence.tcl` hides every name except the ports and the registers before `equiv_make`, so only the outputs and the registers' states are matched (272 points), and proves them with `equiv_simple -seq 1` and `equiv_induct`. The routed netlist of the logic before the band choice change was proven at all 272 points, and that of the present logic at all 261. A copy with one nor2 replaced by a nand2 left 44 points unproven, so the check does see a changed gate.
