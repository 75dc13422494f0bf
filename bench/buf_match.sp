* phase buffer rising against falling delay, ring-node edges, mux load

.include bench/loads.spice

vdd vdda 0 {vdd}

* complementary stage inputs with the edges of the node before them
va a 0 pulse(0 {vdd} 1n 120p 120p 505p 1.25n)
vab ab 0 pulse({vdd} 0 1n 120p 120p 505p 1.25n)

* one ring stage pair, devices as in the ring
* Both nodes are driven by their main inverters and held by the latch inverters, and every nfet
* discharges through the ring's starving devices at the corner's 800 MHz control voltage (vctl).
* The nodes rise 30 to 39 ps faster than the drawn ring's (20 to 80%), and rising minus falling
* delay reads 0.3 to 0.9 ps above that of the ring's own buffers at lock.
xmpp p a vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnp p a vsn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpp p q vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnp p q vsn 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpq q ab vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnq q ab vsn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpq q p vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnq q p vsn 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
vctl ctl 0 {vctl}
xmctl vsn ctl 0 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmfix vsn vdda 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* next stage's gates on each node
* main inverter 12/6 and latch 6/7.5 of the stages that each node drives
xgpp vdda p vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xgnp 0 p 0 0 sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xgpq vdda q vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xgnq 0 q 0 0 sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* bank capacitors that the corner's 800 MHz band leaves on (cbank)
cbankp p 0 {cbank}
cbankq q 0 {cbank}

* node wire of the drawn ring
* 56.2 fF is the mean over n0 to n7 of every capacitance on the node in the extracted pll_vco
* (signoff extract signoff/vco.toml pll_vco), 55.8 to 56.9 fF, lumped to ground. It includes the
* node's coupling to the other ring nodes and to its own bank plates.
cwirep p 0 56.2f
cwireq q 0 56.2f

* buffers under test on both nodes, each into its mux inputs
xbufp p php tapp vdda 0 pll_buf
xbufq q phq tapq vdda 0 pll_buf
xmuxp php vdda 0 mux_inputs
xmuxq phq vdda 0 mux_inputs

.tran 2p 6n 0 2p

* third cycle
.meas tran in_rise when v(p)={vdd/2} rise=1 td=3.2n
.meas tran in_fall when v(p)={vdd/2} fall=1 td=3.2n
.meas tran out_rise when v(php)={vdd/2} rise=1 td=3.2n
.meas tran out_fall when v(php)={vdd/2} fall=1 td=3.2n
* The buffer's delay can pass the start of the window, so the first output edge in it may
* belong to the input edge before. Each delay is taken modulo the 1.25 ns period to pair them.
.meas tran rise_delay_ps param='((out_rise - in_rise) - 1.25e-9 * floor((out_rise - in_rise) / 1.25e-9)) * 1e12'
.meas tran fall_delay_ps param='((out_fall - in_fall) - 1.25e-9 * floor((out_fall - in_fall) / 1.25e-9)) * 1e12'
.meas tran buf_match_ps param='abs(rise_delay_ps - fall_delay_ps)'
.meas tran in20 when v(p)={0.2*vdd} rise=1 td=3.2n
.meas tran in80 when v(p)={0.8*vdd} rise=1 td=3.2n
.meas tran if80 when v(p)={0.8*vdd} fall=1 td=3.2n
.meas tran if20 when v(p)={0.2*vdd} fall=1 td=3.2n
.meas tran in_rise_ps param='(in80 - in20) * 1e12'
.meas tran in_fall_ps param='(if20 - if80) * 1e12'
* output edges from 3.5 ns, after the tail of the rising edge that can straddle 3.2 ns
.meas tran or20 when v(php)={0.2*vdd} rise=1 td=3.5n
.meas tran or80 when v(php)={0.8*vdd} rise=1 td=3.5n
.meas tran of80 when v(php)={0.8*vdd} fall=1 td=3.5n
.meas tran of20 when v(php)={0.2*vdd} fall=1 td=3.5n
.meas tran out_rise_ps param='(or80 - or20) * 1e12'
.meas tran out_fall_ps param='(of20 - of80) * 1e12'

.end
