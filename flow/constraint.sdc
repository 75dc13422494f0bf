current_design pll_ctrl

# clocks
create_clock -name fref -period 10.0 [get_ports fref]

# fdiv is 100 MHz in lock, but during calibration and acquisition the ring can run in any band
# anywhere in the pump window. At N = 5 the fastest band at the window's top (1.43 GHz at ff_cold)
# gives 285 MHz, and 3.0 ns leaves room above that. The twisted-ring divider is high for 2 of 5
# ring cycles.
create_clock -name fdiv -period 3.0 -waveform {0.0 1.2} [get_ports fdiv]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The register's writer is clocked by fref and its outputs change 0 to 2 ns after the rising edge.
# The register takes them without a synchroniser, so both the setup and the hold check below must hold.
set_input_delay -max 2.0 -clock fref [get_ports {cfg_we cfg_rate[*]}]
set_input_delay -min 0.0 -clock fref [get_ports {cfg_we cfg_rate[*]}]

# the monitor's comparators are asynchronous and enter through two flip-flops each
set_false_path -from [get_ports {vmon_low vmon_high}]

# outputs, on fref
set_output_delay -max 2.0 -clock fref [all_outputs]
set_output_delay -min 0.0 -clock fref [all_outputs]

# The reset is asserted asynchronously and released through two flip-flops in each domain. Its
# arrival is bounded, so both synchronisers see the release in the same cycle, and has no hold check.
set_input_delay 0.0 -clock fref [get_ports rst_n]
set_max_delay 3.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The crossings are the Gray count and the watchdog flag into fref, and the beat and the lock
# arming into fdiv, each into its own synchroniser. One fdiv period at its fastest bounds them,
# so the sampled Gray bits are never more than one count apart.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks fref]
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks fref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks fref]
set_false_path -hold -from [get_clocks fref] -to [get_clocks fdiv]

# lock and lol fall through at once when the fdiv watchdog trips, so they change asynchronously
# to fref there; the path from the watchdog flag is bounded by one fref period.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_ports {lock lol}]
