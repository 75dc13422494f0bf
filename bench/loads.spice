* equivalent phase-mux load for the loop deck and the band bench

.subckt mux_inputs in vdd vss

* data input a0 of four sky130_fd_sc_hd__mux4_1 cells, merged into one device of each kind
xp p in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68  $ 4 x 0.42
xn m in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68  $ 4 x 0.42

* series devices of the cell left out, their nodes keep the junction load
cwire in vss 20f  $ wire to the mux
.ends mux_inputs
