.subckt pll_buf in out tap vdda vssa
* inverting, so out and tap carry the complement of in

* phase output
xpo out in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the mux load, wide for matching
xno out in vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the pfet, equal edges

* tap
xpt tap in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a few ff of divider clock
xnt tap in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
cwt tap vssa 2f  $ wire
.ends pll_buf
