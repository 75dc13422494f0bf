.subckt pll_bias en iref_cp vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa

* enable
* en low pulls both core gates to their rails. The ladder stays on, because the filter
* preset uses its taps.
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xoffn vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds a gate
xoffp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds a gate

* The two nfets differ only in threshold (regular against lvt), so I x R is their
* threshold difference plus a small ptat term. That holds I_unit x R1 within 10% over
* process and -40 to 105 C, where a plain beta multiplier moves 50% with temperature.
xm1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long, ratio kept over vds
xm2 vbp vbn deg vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to xm1 but lvt
xm3 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xm4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to xm3
xrs deg vssa vssa sky130_fd_pr__res_high_po w=1 l=57 $ about 19 kohm for 5 ua

* start-up
xsu1 kick enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
xsu2 kick vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns xsu1 once the core runs
xsu3 kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds kick low when off
xsu4 vbp kick vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp until the core conducts

* unit current, sunk out of the pump's diode-connected pfet
xm5 iref_cp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to xm1

* Reference ladder, 6.4 kohm and 280 uA at 1.8 V. A tap looks like 1.35 to 1.6 kohm,
* so the 28.5 pF filter presets with a time constant near 45 ns.
xr1 vdda vc_hi vssa sky130_fd_pr__res_high_po w=2 l=13.12 $ 0.36 of the ladder
xr2a vc_hi vc_mh vssa sky130_fd_pr__res_high_po w=2 l=3.57 $ 0.12
xr2b vc_mh vc_mid vssa sky130_fd_pr__res_high_po w=2 l=0.77 $ 0.05, half of it head
xr3a vc_mid vc_ml vssa sky130_fd_pr__res_high_po w=2 l=0.77 $ 0.05, half of it head
xr3b vc_ml vc_lo vssa sky130_fd_pr__res_high_po w=2 l=3.57 $ 0.12
xr4 vc_lo vssa vssa sky130_fd_pr__res_high_po w=2 l=10.76 $ 0.30

* wire
cwiref iref_cp vssa 20f $ wire to the pump
cwlo vc_lo vssa 20f $ wire to the filter
cwml vc_ml vssa 20f $ wire to the filter
cwmid vc_mid vssa 20f $ wire to the filter
cwmh vc_mh vssa 20f $ wire to the filter
cwhi vc_hi vssa 20f $ wire to the filter
.ends pll_bias
