.subckt pll_vmon vctrl en low high vdda vssa

* enable
* Every DC path returns through xfoot, so en low leaves only leakage, and the two
* pull-ups hold both outputs at 0.
xfoot foot en vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 50 ohm, under 0.5 mv on the taps
xenl o1l en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xenh o2h en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* ladder, 360 kohm, ratiometric to vdda like the bias ladder
* Both hysteresis segments sit at the foot, so their switches get the full gate drive.
* The low segment is shorted while low is 0 and opens when low asserts, which raises
* the low tap. The high segment is shorted once high asserts, which lowers the high tap.
xrhl foot tapa vssa sky130_fd_pr__res_high_po w=2 l=1.80 $ low hysteresis, 1.5 mv with its contact heads
xrhh tapa tapb vssa sky130_fd_pr__res_high_po w=1 l=1.71 $ high hysteresis, 1.5 mv with its contact heads
xrbot tapb reflo vssa sky130_fd_pr__res_high_po w=1 l=344.67 $ low trip at 0.3089 vdda, 0.5 mv sigma over 1100 um2
xrmid reflo refhi vssa sky130_fd_pr__res_high_po w=1 l=360.78
xrtop refhi vdda vssa sky130_fd_pr__res_high_po w=1 l=417.11 $ high trip at 0.6295 vdda, 0.5 mv sigma
xswl tapa lowb foot vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 200 ohm, counted in the 1.5 mv step
xswh tapb high tapa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 150 ohm, counted in the 1.5 mv step

* bias, about 1 ua
xbp vbn vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pfet as the resistor
xbn vbn vbn foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion, saturates at 80 mv

* low comparator, lvt pair near 0.55 v
* vctrl drives the diode side of each pair, so the trip leaves that side's drain and
* current nearly unchanged and the kick on vctrl stays under 0.2 fC. At ss and -40 c
* the tail has under 60 mv and runs in triode, which only slows this comparator.
xtl csl vbn foot vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
xnl1 dl vctrl csl vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2, 2.7 mv sigma (7.7 mv um)
xnl2 o1l reflo csl vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to xnl1
xpl1 dl dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 at 0.2 v overdrive, 1.4 mv at the input
xpl2 o1l dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to xpl1
xpl3 o2l o1l vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w/l of xpl1, small to keep o1l fast
xnl3 o2l vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink, half the tail
xilbp lowb o2l vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, full-swing input
xilbn lowb o2l vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xilp low lowb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wire to the logic
xiln low lowb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high comparator, pair near 1.15 v
xth csh vbn foot vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
xnh1 dh vctrl csh vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 um2, 1.9 mv sigma (4.75 mv um)
xnh2 o1h refhi csh vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to xnh1
xph1 dh dh vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 at 0.2 v overdrive, 1.4 mv at the input
xph2 o1h dh vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to xph1
xph3 o2h o1h vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w/l of xph1, small to keep o1h fast
xnh3 o2h vbn foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink, half the tail
xihp high o2h vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wire to the logic
xihn high o2h vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire, at 0.1 ff/um of met1 or met2 with its neighbours, lengths from a 60 x 50 um
* floorplan that the ladder fills
cwvctrl vctrl vssa 5f $ 40 um branch from the filter node
cwreflo reflo vssa 3f $ 25 um, tap to pair
cwrefhi refhi vssa 3f $ 25 um, tap to pair
cwfoot foot vssa 6f $ 60 um return rail
cwvbn vbn vssa 2f
cwcsl csl vssa 1f
cwo1l o1l vssa 1f
cwo2l o2l vssa 1f
cwlowb lowb vssa 2f
cwo1h o1h vssa 1f
cwo2h o2h vssa 1f
cwlow low vssa 2f
cwhigh high vssa 2f
.ends pll_vmon
