.subckt pll_lf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa

* zero: r1 with c1 at 0.5 MHz, a quarter of the 2 MHz crossover
xr1 vctrl nz vssa sky130_fd_pr__res_high_po w=1.41 l=50.4  $ 11.9 kohm incl. head
xc1a nz vssa sky130_fd_pr__cap_mim_m3_1 w=81.55 l=81.55  $ c1 = 2 x 13.35 pF
xc1b nz vssa sky130_fd_pr__cap_mim_m3_1 w=81.55 l=81.55

* ripple pole at 16 wz, c1/c2 = 15
xc2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=29.68 l=29.68  $ 1.78 pF

* bottom plates sit on vssa, so their parasitic to substrate needs no model here
cwire vctrl vssa 30f  $ wire, pump to filter to ring

* preset gates to the ladder
xip pre_lo prelob vdda vssa pll_lf_inv
ximl pre_ml premlb vdda vssa pll_lf_inv
xim pre_mid premidb vdda vssa pll_lf_inv
ximh pre_mh premhb vdda vssa pll_lf_inv
xih pre_hi prehib vdda vssa pll_lf_inv
xnl vctrl pre_lo vc_lo vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long l, leakage
xpl vctrl prelob vc_lo vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnml vctrl pre_ml vc_ml vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpml vctrl premlb vc_ml vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm vctrl pre_mid vc_mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm vctrl premidb vc_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmh vctrl pre_mh vc_mh vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmh vctrl premhb vc_mh vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnh vctrl pre_hi vc_hi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph vctrl prehib vc_hi vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt pll_lf_inv a y vdda vssa
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ min, static
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
