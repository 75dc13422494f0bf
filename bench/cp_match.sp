* pump up and down currents at vc_mid, trim 4, switches held

.param vmid = {0.47 * vdd}

* supply, and vctrl held at the calibration window's middle tap
vdda vdda 0 {vdd}
vcup vc_up 0 {vmid}
vcdn vc_dn 0 {vmid}
vcidle vc_idle 0 {vmid}

* detector and trim levels, each through 2 kohm as from a gate
vhigh high 0 {vdd}
vlow low 0 0

* trim 4
rtrim0 trim0 low 2k
rtrim1 trim1 low 2k
rtrim2 trim2 high 2k
rtrim3 trim3 low 2k

* unit current near 5 ua, one res_high_po sink from each iref
xru iref_up 0 0 sky130_fd_pr__res_high_po w=1 l=770
xrd iref_dn 0 0 sky130_fd_pr__res_high_po w=1 l=770
xri iref_idle 0 0 sky130_fd_pr__res_high_po w=1 l=770

* up pulse held on, down pulse held on, both off
rupon up_a high 2k
rupoff upb_a low 2k
rdnoff dn_a low 2k
rdnboff dnb_a high 2k
xup up_a upb_a dn_a dnb_a trim0 trim1 trim2 trim3 iref_up vc_up vdda 0 pll_cp

rupoff2 up_b low 2k
rupbon2 upb_b high 2k
rdnon2 dn_b high 2k
rdnbon2 dnb_b low 2k
xdn up_b upb_b dn_b dnb_b trim0 trim1 trim2 trim3 iref_dn vc_dn vdda 0 pll_cp

rupoff3 up_c low 2k
rupbon3 upb_c high 2k
rdnoff3 dn_c low 2k
rdnboff3 dnb_c high 2k
xidle up_c upb_c dn_c dnb_c trim0 trim1 trim2 trim3 iref_idle vc_idle vdda 0 pll_cp

.control
op
let idle = i(vcidle)
let up_ua = 1e6 * (i(vcup) - idle)
let dn_ua = 1e6 * (idle - i(vcdn))
let cp_mismatch_pct = abs(200 * (up_ua - dn_ua) / (up_ua + dn_ua))
print up_ua dn_ua cp_mismatch_pct
.endc
.end
