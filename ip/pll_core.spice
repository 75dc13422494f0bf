.subckt pll_core ref_in en hold pre_lo pre_ml pre_mid pre_mh pre_hi band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ n_sel0 n_sel1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vmon_low vmon_high vdda vssa

xrefrx ref_in fref vdda vssa pll_refrx
xbias en iref vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa pll_bias
xpfd fref fdiv hold up upb dn dnb vdda vssa pll_pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdda vssa pll_cp
xlf vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa pll_lf
xvco vctrl band0 band1 band2 band3 n0 n1 n2 n3 n4 n5 n6 n7 vdda vssa pll_vco
xvmon vctrl en vmon_low vmon_high vdda vssa pll_vmon

* each phase follows its own ring node
xbuf0 n0 ph0 tap0 vdda vssa pll_buf
xbuf1 n1 ph1 tap1 vdda vssa pll_buf
xbuf2 n2 ph2 tap2 vdda vssa pll_buf
xbuf3 n3 ph3 tap3 vdda vssa pll_buf
xbuf4 n4 ph4 tap4 vdda vssa pll_buf
xbuf5 n5 ph5 tap5 vdda vssa pll_buf
xbuf6 n6 ph6 tap6 vdda vssa pll_buf
xbuf7 n7 ph7 tap7 vdda vssa pll_buf

* only ph0's tap reaches the divider
xdiv tap0 n_sel0 n_sel1 fdiv vdda vssa pll_div

* wire
cw_fref fref vssa 15f
cw_fdiv fdiv vssa 15f
cw_up up vssa 8f
cw_upb upb vssa 8f
cw_dn dn vssa 8f
cw_dnb dnb vssa 8f
cw_iref iref vssa 20f
cw_tap0 tap0 vssa 10f
.ends
