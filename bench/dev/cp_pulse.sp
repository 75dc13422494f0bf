* pll_cp pulse response into the loop filter capacitance
* Trim 7. A 1 us train of 2 ns up pulses at 100 MHz, then one of 2 ns down pulses,
* then one where both are high for 300 ps, as in the detector's reset overlap. Each
* train is followed by 0.8 us of rest, so that the mirrors' tails are counted.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/pll_bias.spice
.include ../../ip/pll_cp.spice
.param s=1.8
.temp 27
.option method=trap

vdd vdda 0 {s}
xbias vdda iref lo ml mid mh hi vdda 0 pll_bias
xpump up upb dn dnb vdda vdda vdda 0 iref vctrl vdda 0 pll_cp

* filter capacitance as a plain load, started mid window
cload vctrl 0 107p ic=0.85

* detector outputs through 200 ohm with 50 ps edges
vup1 up1 0 pulse(0 {s} 0.2u 50p 50p 2n 10n 100)
vup2 up2 up1 pulse(0 {s} 3.8u 50p 50p 300p 10n 100)
rup up2 up 200
vupb1 upb1 0 pulse({s} 0 0.2u 50p 50p 2n 10n 100)
vupb2 upb2 upb1 pulse(0 {-s} 3.8u 50p 50p 300p 10n 100)
rupb upb2 upb 200
vdn1 dn1 0 pulse(0 {s} 2u 50p 50p 2n 10n 100)
vdn2 dn2 dn1 pulse(0 {s} 3.8u 50p 50p 300p 10n 100)
rdn dn2 dn 200
vdnb1 dnb1 0 pulse({s} 0 2u 50p 50p 2n 10n 100)
vdnb2 dnb2 dnb1 pulse(0 {-s} 3.8u 50p 50p 300p 10n 100)
rdnb dnb2 dnb 200

.tran 20p 5.6u uic
.control
set num_threads=1
run
meas tran v0 avg v(vctrl) from=0.15u to=0.2u
meas tran v1 avg v(vctrl) from=1.95u to=2u
meas tran v2 avg v(vctrl) from=3.75u to=3.8u
meas tran v3 avg v(vctrl) from=5.55u to=5.6u
let q_up = (v1 - v0) * 107p / 100
let q_dn = (v1 - v2) * 107p / 100
let q_both = (v3 - v2) * 107p / 100
print q_up q_dn q_both
.endc
.end
