* ring frequency in band 15 at the vc_hi tap

.subckt phase_buffer in out tap vdda vssa
* the two-stage phase buffer of ip/pll_buf.spice, with estimated wire
xpi1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xpi2 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xni mid in vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xpo1 out mid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpo2 out mid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xno out mid vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xpt tap mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt tap mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwi in vssa 1.5f
cwm mid vssa 5.3f
cwo out vssa 3.4f
cwt tap vssa 0.65f
.ends phase_buffer

* the phase-mux load of the band bench
.subckt mux_inputs in vdd vss
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
cwire in vss 20f
.ends mux_inputs

* supplies
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}

* vc_hi from the bias cell's ladder
xr1 vdd_vco vc_hi 0 sky130_fd_pr__res_high_po w=2 l=13.12
xr2a vc_hi vc_mh 0 sky130_fd_pr__res_high_po w=2 l=3.57
xr2b vc_mh vc_mid 0 sky130_fd_pr__res_high_po w=2 l=0.77
xr3a vc_mid vc_ml 0 sky130_fd_pr__res_high_po w=2 l=0.77
xr3b vc_ml vc_lo 0 sky130_fd_pr__res_high_po w=2 l=3.57
xr4 vc_lo 0 0 sky130_fd_pr__res_high_po w=2 l=10.76
cwhi vc_hi 0 20f

* band 15 through the register's output resistance
vband band_src 0 {vdd}
rband0 band_src band0 1k
rband1 band_src band1 1k
rband2 band_src band2 1k
rband3 band_src band3 1k

xvco vc_hi band0 band1 band2 band3 r0 r1 r2 r3 r4 r5 r6 r7 vdd_vco 0 pll_vco
xbuf0 r0 ph0 tap0 vdd_buf 0 phase_buffer
xbuf1 r1 ph1 tap1 vdd_buf 0 phase_buffer
xbuf2 r2 ph2 tap2 vdd_buf 0 phase_buffer
xbuf3 r3 ph3 tap3 vdd_buf 0 phase_buffer
xbuf4 r4 ph4 tap4 vdd_buf 0 phase_buffer
xbuf5 r5 ph5 tap5 vdd_buf 0 phase_buffer
xbuf6 r6 ph6 tap6 vdd_buf 0 phase_buffer
xbuf7 r7 ph7 tap7 vdd_buf 0 phase_buffer
xmux0 ph0 vdd_buf 0 mux_inputs
xmux1 ph1 vdd_buf 0 mux_inputs
xmux2 ph2 vdd_buf 0 mux_inputs
xmux3 ph3 vdd_buf 0 mux_inputs
xmux4 ph4 vdd_buf 0 mux_inputs
xmux5 ph5 vdd_buf 0 mux_inputs
xmux6 ph6 vdd_buf 0 mux_inputs
xmux7 ph7 vdd_buf 0 mux_inputs
ctap0 tap0 0 3f
ctap1 tap1 0 3f
ctap2 tap2 0 3f
ctap3 tap3 0 3f
ctap4 tap4 0 3f
ctap5 tap5 0 3f
ctap6 tap6 0 3f
ctap7 tap7 0 3f

* one differential wavefront, since the mid-rail balance point is metastable
.ic v(r0)={vdd} v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)=0 v(r5)=0 v(r6)=0 v(r7)=0
.options method=trap
.tran 12p 24n 0 12p

* ten periods after 6 ns of start-up
.meas tran first when v(r0)={vdd/2} rise=1 td=6n
.meas tran last when v(r0)={vdd/2} rise=11 td=6n
.meas tran top_band_mhz param='10 / (last - first) / 1e6'
.meas tran vc_hi_v avg v(vc_hi) from=6n to=24n

.end
