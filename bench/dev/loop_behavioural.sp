* closed loop with behavioural oscillator, divider, detector and pump around the kit filter
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/pll_lf.spice
.option method=trap
.param vdd=1.8 icp=30u kvco=300e6 fc0=800e6 vc0=0.85 nmod=8 tstep_err=1n

vdd vdda 0 {vdd}

* reference through 50 ohm into the pin
vref refsrc 0 pulse(0 {vdd} {5n+tstep_err} 250p 250p 4.75n 10n)
rref refsrc refpin 50
cpin refpin 0 0.5p
aref [refpin] [fref_d] ref_adc
.model ref_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* oscillator and divider
avco vctrl vco_d vco_model
.model vco_model d_osc(cntl_array=[-1 3] freq_array=[{fc0+kvco*(-1-vc0)} {fc0+kvco*(3-vc0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adiv vco_d fdiv_d div_model
.model div_model d_fdiv(div_factor={nmod} high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)

* detector with reset delay
ahigh one high_model
.model high_model d_pullup(load=1e-15)
aup one fref_d nul rst_d up_d upb_d dff_model
adn one fdiv_d nul rst_d dn_d dnb_d dff_model
.model dff_model d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
ast [up_d dn_d] rst_d and_model
.model and_model d_and(rise_delay=150p fall_delay=20p)
alow nul low_model
.model low_model d_pulldown(load=1e-15)
aout [up_d dn_d fref_d fdiv_d] [up dn frefa fdiva] out_dac
.model out_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* pump
bcp 0 vctrl i={icp*(v(up)-v(dn))/vdd}

* filter, presets off
xlf vctrl 0 0 0 0 0 vlo vml vmid vmh vhi vdda 0 pll_lf
rlad1 vdda vhi 36k
rlad2a vhi vmh 12k
rlad2b vmh vmid 5k
rlad3a vmid vml 5k
rlad3b vml vlo 12k
rlad4 vlo 0 30k

.ic v(vctrl)={vc0+0.02} v(xlf.nz)={vc0+0.02}
.tran 25p 6u 0 25p uic
.end
