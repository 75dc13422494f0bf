* whole ring with its eight buffers and mux loads, edges and buffer delays at ph0
.include bench/loads.spice
.include ip/pll_vco.spice
vdd vdda 0 {vdd}
vctrl vctrl 0 {vring}
vb0 band0 0 {vdd}
vb1 band1 0 {bit1}
vb2 band2 0 {vdd}
vb3 band3 0 {vdd}
xvco vctrl band0 band1 band2 band3 r0 r1 r2 r3 r4 r5 r6 r7 vdda 0 pll_vco
xbuf0 r0 ph0 tap0 vdda 0 pll_buf
xbuf1 r1 ph1 tap1 vdda 0 pll_buf
xbuf2 r2 ph2 tap2 vdda 0 pll_buf
xbuf3 r3 ph3 tap3 vdda 0 pll_buf
xbuf4 r4 ph4 tap4 vdda 0 pll_buf
xbuf5 r5 ph5 tap5 vdda 0 pll_buf
xbuf6 r6 ph6 tap6 vdda 0 pll_buf
xbuf7 r7 ph7 tap7 vdda 0 pll_buf
xm0 ph0 vdda 0 mux_inputs
xm1 ph1 vdda 0 mux_inputs
xm2 ph2 vdda 0 mux_inputs
xm3 ph3 vdda 0 mux_inputs
xm4 ph4 vdda 0 mux_inputs
xm5 ph5 vdda 0 mux_inputs
xm6 ph6 vdda 0 mux_inputs
xm7 ph7 vdda 0 mux_inputs
.ic v(r0)={vdd} v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)=0 v(r5)=0 v(r6)=0 v(r7)=0
.tran 2p 20n 0 2p
.meas tran t1 when v(r0)={vdd/2} rise=10
.meas tran t2 when v(r0)={vdd/2} rise=11
.meas tran freq_mhz param='1e-6/(t2-t1)'
.meas tran r20 when v(r0)={0.2*vdd} rise=10
.meas tran r80 when v(r0)={0.8*vdd} rise=10
.meas tran f80 when v(r0)={0.8*vdd} fall=10
.meas tran f20 when v(r0)={0.2*vdd} fall=10
.meas tran rise_ps param='(r80-r20)*1e12'
.meas tran fall_ps param='(f20-f80)*1e12'
.meas tran inr when v(r0)={vdd/2} rise=10
.meas tran outr when v(ph0)={vdd/2} rise=10
.meas tran inf when v(r0)={vdd/2} fall=10
.meas tran outf when v(ph0)={vdd/2} fall=10
.meas tran rise_delay_ps param='(outr-inr)*1e12'
.meas tran fall_delay_ps param='(outf-inf)*1e12'
.meas tran match_ps param='(outr-inr-outf+inf)*1e12'
.end
