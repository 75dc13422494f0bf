.subckt pll_lf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa

* zero: r1 with c1 at 0.5 MHz, a quarter of the 2 MHz crossover
xr1 vctrl nz vssa sky130_fd_pr__res_high_po w=1.41 l=50.4  $ 11.9 kohm incl. head
xc1a nz vssa sky130_fd_pr__cap_mim_m3_1 w=81.55 l=81.55  $ c1 = 2 x 13.35 pF
xc1b nz vssa sky130_fd_pr__cap_mim_m3_1 w=81.55 l=81.55

* ripple pole at 16 wz, c1/c2 = 15
xc2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=29.68 l=29.68  $ 1.78 pF

* bottom plates sit on vssa, so their parasitic to substrate needs no model here
cwire vctrl vssa 30f  $ wire, pump to filter to ring

* Preset gates to the ladder, lvt and on nz. On vctrl they had to charge c1 through r1
* (360 ns), and the regular devices left the upper taps 110 to 230 mV short when cold.
* Each tap gets the device that conducts at its level, sized so that the ladder's own
* resistance sets the settling at ss. Off, every gate has a reverse gate-source voltage.
xnlo nz pre_lo vc_lo vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.30 vdda, nfet alone, sized at 105 c
xnml nz pre_ml vc_ml vssa sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 0.42 vdda, pfet adds little
xnmid nz pre_mid vc_mid vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmid nz premidb vc_mid vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ carries the hot corner
xnmh nz pre_mh vc_mh vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ both weak near 0.55 vdda
xpmh nz premhb vc_mh vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xphi nz prehib vc_hi vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 0.64 vdda, pfet alone, slews from vc_lo
ximid pre_mid premidb vdda vssa pll_lf_inv
ximh pre_mh premhb vdda vssa pll_lf_inv
xihi pre_hi prehib vdda vssa pll_lf_inv
.ends

.subckt pll_lf_inv a y vdda vssa
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ min, static
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
