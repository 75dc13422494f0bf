* iref is the gate and drain of a diode-connected pfet: pll_bias sinks I_unit (5 uA)
* out of it. The standby current runs through the pfet and the nfet mirror inputs in
* series, so it cancels at vctrl whatever its value and only the output stage's own
* conductance shows as idle current.
.subckt pll_cp up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdda vssa

* reference
xref iref iref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps iref well above the bias sink's vdsat
xlegn vbn iref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the reference
xnref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to one unit leg

* cascode, follower and standby bias
xlegc vnc iref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
xncas vnc vnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode sets vnc one vdsat above a leg vgs
xlegk vns iref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
xnsc vns vns vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker diode, keeps the sink legs out of triode at 80 ua
xlegp vpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
xpcas vdda a vpc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, vgs large enough to keep xpa out of deep triode
xlegs vsb iref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, standby near 0.5 ua
xsbr vsb vsb sbrep vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xsb
xnar sbrep sbrep vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of xna

* The pfet cascode gate follows a down by one vgs of xpcas, so the input cascode stays
* in saturation from the standby current up to 85 uA. A fixed vpc fits one end only.

* Both sources conduct all the time, and each cascode drain is steered either to its
* mirror input or to a dummy diode. The legs and cascode sources then never move, so a
* detector pulse of any width delivers its width times the trimmed current. The steered
* node still jumps between the dummy and the idle mirror input on every pulse, and the
* dummies are sized so that the up and down jumps carry about the same charge.

* up source, I_unit x (trim + 1)
xu0 su vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on unit
xu1 su vbn tu0 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
xut0 tu0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its leg, drop of a few mv
xu2 su vbn tu1 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xut1 tu1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its leg, drop of a few mv
xu3 su vbn tu2 vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units
xut2 tu2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its leg, drop of a few mv
xu4 su vbn tu3 vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units
xut3 tu3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its leg, drop of a few mv
xuc xu vns su vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drain on the steered node, legs stay saturated at 80 ua
xusn a up xu vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, few ff on the detector
xusp a upb xu vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt, carries the current near vdda and leaks little when off
xudn du upb xu vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xusn
xudp du up xu vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xusp
xdu du du vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xpa, holds du nearer the idle level of a

* down source, I_unit x (trim + 1)
xd0 sd vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on unit
xd1 sd vbn td0 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
xdt0 td0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its leg, drop of a few mv
xd2 sd vbn td1 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xdt1 td1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its leg, drop of a few mv
xd3 sd vbn td2 vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units
xdt2 td2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its leg, drop of a few mv
xd4 sd vbn td3 vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units
xdt3 td3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its leg, drop of a few mv
xdc xd vns sd vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drain on the steered node, legs stay saturated at 80 ua
xdsn c dn xd vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, few ff on the detector
xdsp c dnb xd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt, carries the current near vdda and leaks little when off
xddn dd dnb xd vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xdsn
xddp dd dn xd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xdsp
xdd dd dd vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ narrower than xpd, so xd jumps as far as xu

* down current turned into the nfet mirror input
xpd c c vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ regular vt: a 40 um lvt leaks 30 na when off at ff and 105 c
xpd2 b c vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to xpd

* mirror inputs and standby
xpa a1 a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom under a, narrow so idle vsg is not deep subthreshold
xpac a vpc a1 vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ regular vt leaves room for the follower
xsb a vsb b vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby element, equal to xsbr
xnac b vnc b1 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to xnoc
xna b1 b vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to xno

* output, one to one with the inputs
xpo o1 a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to xpa so the standby matches
xpoc vctrl vpc o1 vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to xpac
xnoc vctrl vnc o2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to xnac
xno o2 b vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to xna

* wire
cwvbn vbn vssa 5f $ wire
cwvnc vnc vssa 5f $ wire
cwvns vns vssa 5f $ wire
cwa a vssa 5f $ wire
cwb b vssa 5f $ wire
cwc c vssa 5f $ wire
.ends pll_cp
