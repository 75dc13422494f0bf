# Carry chains of pll_ctrl missed 10 ns at the slow corner

The first routed run of `pll_ctrl`, on the logic whose band search still compared the distances of two counts from the target, missed setup at the slow corner (ss, 100 C, 1.60 V, 5% derate) by 2.33 ns. The worst paths start at the Gray count's synchroniser (gray_sync) and end at band, band_keep, band_other and threshold: the Gray-to-binary conversion, the window count (fdiv_count - base), the distance or difference against a stored count, a compare and the next-state mux, all within one fref cycle. The platform's adder map (ADDER_MAP_FILE) turned every subtraction into a ripple of full-adder cells.

Without the adder map abc mapped the arithmetic itself, and the deficit shrank to 0.52 ns after the floorplan's sizing and to 0.17 ns after routing. abc maps against the typical Liberty, where the remaining chains (six maj3 cells in series, or4 and a221o cells) look fast, but at 1.60 V and 100 C each maj3 takes 0.7 ns and an or4_4 1.2 ns. Mapping against the slow Liberty, resizing across footprints, a denser floorplan and the area script all ended between -0.2 and -0.6 ns, and OpenROAD's arithmetic swapping near -1.6 ns.

The fix is a resynthesis step after the floorplan's own sizing (`flow/resynth.tcl`): `resynth_annealing -corner slow -seed 1` rewrites the failing cones against the slow Liberty, and the floorplan's sizing runs again. The routed setup slack became +0.28 ns on that logic, and is +0.38 ns on the present one (run record "OpenROAD flow of pll_ctrl"). Because resynthesis rewrites logic after synthesis, `bench/flow.py` proves the routed netlist equal to the synthesized one, register by register, and fails otherwise.

The clock was not eased, and no path was declared multicycle, since gray_sync changes every cycle and the band registers take it in the cycle a window ends.
