.subckt pll_refrx in out vdda vssa
xmp1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steep first edge, gate cap small beside the pin
xmn1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steep first edge, gate cap small beside the pin
xmp2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drive as the divider output
xmn2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same drive as the divider output
.ends pll_refrx
