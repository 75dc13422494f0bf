# abc maps the netlist at the typical corner and leaves carry chains on the band search and gain
# paths that miss 10 ns at the slow corner. Resynthesis of the failing cones against the slow
# Liberty, then sizing as the floorplan step does, gains about 0.4 ns before placement.
resynth_annealing -corner slow -seed 1
repair_timing_helper -setup -skip_last_gasp -sequence "unbuffer,sizeup,swap"
