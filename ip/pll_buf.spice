.subckt pll_buf in out tap vdda vssa
* out is the complement of in, tap follows in

* first stage, the only load on the ring node
xpi mid in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, so the ring keeps its top band
xni mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width

* second stage
xpm drive mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ about 2.5 times up to the output stage
xnm drive mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ half the pfet, as in every stage

* phase output
xpo out drive vdda vdda sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=13.56 ps=13.56  $ two 3.1 fingers, about twice the nfet
xno out drive vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16  $ two 1.5 fingers, wide so its mismatch stays small

* divider tap
* The divider loads only the tap of ph0. Its slow, state-dependent edge reaches the node that
* drives the tap stage through that stage's gate-drain overlap, so the tap is taken from mid and
* never straight from the ring node.
xpt tap mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a few ff of divider clock
xnt tap mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends pll_buf
