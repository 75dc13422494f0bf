.subckt pll_buf in out tap vdda vssa
* out and tap follow in

* first stage, the only load on the ring node
xpi mid in vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ two 2.8 fingers, sets the falling delay's spread, small enough for the top band
xni mid in vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16  $ two 1.5 fingers, sets the rising delay's spread, and against xpi and xno keeps rise and fall together over corners

* phase output
xpo out mid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6.2 l=0.15 ad=1.798 as=1.798 pd=13.56 ps=13.56  $ two 3.1 fingers, hvt sets rising against falling delay at ff cold
xno out mid vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ two 1.4 fingers, 2.8 rather than 3 so rise and fall match on the drawn cell

* divider tap
* The divider loads only the tap of ph0. Its slow, state-dependent edge reaches the node that
* drives the tap stage through that stage's gate-drain overlap, so the tap is taken from mid and
* never straight from the ring node.
xpt tap mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a few ff of divider clock
xnt tap mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends pll_buf
