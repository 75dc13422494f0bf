.subckt pll_pfd fref fdiv hold up upb dn dnb vdda vssa

* reference flip-flop
xmpcr pref fref vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m1, series pair with mr1
xmprr aref rst pref vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mr1, opens the pull-up during reset
xmnrr aref rst vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mr2, fast discharge of a
xmppr bref aref vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ m2, quick rise of b against its drawn wire ends the pulse
xmncr bref fref nref vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m4, clock next to b against charge sharing
xmnar nref aref vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m3
xmpur up bref vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
xmnur up bref vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall of up ends the overlap
xmpub upb up vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as up, short skew
xmnub upb up vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall of upb starts the reset

* divider flip-flop
xmpcd pdiv fdiv vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m1, mirror of the reference side
xmprd adiv rst pdiv vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mr1
xmnrd adiv rst vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mr2, fast discharge of a
xmppd bdiv adiv vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ m2, quick rise of b against its drawn wire ends the pulse
xmncd bdiv fdiv ndiv vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m4
xmnad ndiv adiv vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m3
xmpdn dn bdiv vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
xmndn dn bdiv vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall of dn ends the overlap
xmpdb dnb dn vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as dn, short skew
xmndb dnb dn vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall of dnb starts the reset

* pseudo-nor reset
* The reset gate reads upb and dnb rather than the flip-flop nodes, so reset can only start once both
* pump switches have been driven on. Its pull-down is weak and turns off under hold.
xmpru prst upb vdda vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, sets the overlap
xmprd2 rst dnb prst vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, sets the overlap
xmnld rst holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, ratioed against the pull-up

* hold
xmphi holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum drive, static input
xmnhi holdb hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drive, static input
xmphd rst holdb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forces reset against nothing once the load is off

.ends pll_pfd
