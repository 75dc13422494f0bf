* detector frequency detection and hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/pll_pfd.spice
.temp 27
.options method=trap

vdd vdda 0 1.8
vaux vaux 0 1.8
vmid mid 0 0.9

* inputs through receiver-sized inverters
vref ref_src 0 pulse(1.8 0 2n 100p 100p 4.9n 10n)
vdiv div_src 0 pulse(1.8 0 2.3n 100p 100p 2.68n 5.56n)
xrp fref ref_src vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn fref ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp fdiv div_src vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn fdiv div_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold asserted for the last 60 ns
vhold hold_src 0 pwl(0 0 200n 0 200.1n 1.8)
rhold hold_src hold 1k

xpfd fref fdiv hold up upb dn dnb vdda 0 pll_pfd

* switch-gate loads
xlnu mid up mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpu mid up mid vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnub mid upb mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpub mid upb mid vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnd mid dn mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpd mid dn mid vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlndb mid dnb mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpdb mid dnb mid vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 5p 260n 0 20p

* fdiv at 180 MHz against fref at 100 MHz: dn must hold the larger share
.meas tran up_share avg v(up) from=20n to=200n
.meas tran dn_share avg v(dn) from=20n to=200n
.meas tran up_held max v(up) from=205n to=260n
.meas tran dn_held max v(dn) from=205n to=260n
.end
