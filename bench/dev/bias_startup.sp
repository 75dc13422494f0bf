* pll_bias start-up from a supply ramp
* Change the .lib section, supply and .temp for the other corners (ss 1.71 V at 105
* and -40 C with res_high and cap_high, ff 1.89 V at -40 and 105 C with res_low and
* cap_low). The pump's iref input is stood in for by its own reference diode.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/pll_bias.spice
.param supply=1.8 ramp=10u
.temp 27
.option method=trap

* supply ramps from zero, en rides on it
vdd vdda 0 pwl(0 0 {ramp} {supply})
xbias vdda iref lo ml mid mh hi vdda 0 pll_bias

* pump reference diode
vsense iload iref 0
xdiode iload iload vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 10n 30u
.control
set num_threads=1
run
meas tran iunit avg i(vsense) from=25u to=30u
meas tran mid avg v(mid) from=25u to=30u
meas tran t_up when i(vsense)=2.5u rise=1
.endc
.end
