* detector reset overlap with the reference and divider edges together

vdd vdda 0 {vdd}
vhold hold_src 0 0
rhold hold_src hold 1k

* inputs: 100 ohm sources with 100 ps edges into receiver-sized inverters
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv div_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_src ref_in 100
rdiv div_src div_in 100
xrp1 ref_mid ref_in vdda vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn1 ref_mid ref_in 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 fref ref_mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 fref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 div_mid div_in vdda vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1 div_mid div_in 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 fdiv div_mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 fdiv div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpfd fref fdiv hold up upb dn dnb vdda 0 pll_pfd

* load: the pump's steering switches, carrying trim 3 (20 ua) between its mirror-input levels
iup xu 0 20u
va a 0 1.0
vdu du 0 1.0
xusn a up xu 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xusp a upb xu vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xudn du upb xu 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xudp du up xu vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
idn vdda xd 20u
vb b 0 0.7
vdd_dummy dd 0 0.7
xdsn b dn xd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsp b dnb xd vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddn dd dnb xd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddp dd dn xd vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a few ff of wire to the pump
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f

.tran 2p 34n 0 5p

* the third cycle, after the dynamic nodes have settled
.meas tran up_rise when v(up)={vdd/2} rise=1 td=21n
.meas tran up_fall when v(up)={vdd/2} fall=1 td=21n
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td=21n
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td=21n
.meas tran pfd_overlap_ps param='(min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12'
.meas tran pfd_up_ps param='(up_fall - up_rise) * 1e12'
.meas tran pfd_dn_ps param='(dn_fall - dn_rise) * 1e12'
* steered charge into the pump's mirror input over the pulse, in units of 20 ua x 1 ps
.meas tran charge_a integ i(va) from=21n to=29n
.meas tran pfd_charge_ps param='abs(charge_a) / 20u * 1e12'

.end
