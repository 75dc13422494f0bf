.subckt pll_buf in out tap vdda vssa
* out is the complement of in, tap follows in

* phase output
xpo out in vdda vdda sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=13.56 ps=13.56  $ two 3.1 fingers, about twice the nfet
xno out in vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16  $ two 1.5 fingers, wide so its mismatch stays small

* tap, two stages in every buffer
* The divider loads only the tap of ph0. Its slow, state-dependent edge reaches the ring node
* through the gate-drain overlap of the stage that drives it, so that stage sits behind a first
* stage whose load is the same in every buffer.
xpi mid in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same ring-node load as one tap inverter
xni mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xpt tap mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a few ff of divider clock
xnt tap mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends pll_buf
