* equivalent phase-mux load for the loop deck and the band bench

.subckt mux_inputs in vdd vss

* data input a0 of four sky130_fd_sc_hd__mux4_1 cells, merged into one device of each kind
* Their other terminals are tied to the rails. Left floating, they more than doubled the
* Newton iterations of every time step.
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68  $ 4 x 0.42
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68  $ 4 x 0.42

cwire in vss 20f  $ wire to the mux
.ends mux_inputs

.subckt logic_input in vdd vss

* D input of the fref-domain flop that samples a monitor output
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cwire in vss 20f  $ about 200 um of met2 to the logic block
.ends logic_input
