# Filter preset settling, leakage and filter values

Run: `signoff sim signoff/pll.toml preset --corner CORNER --at temp=T --out build/preset/...` at
tt, ss_hot (ss, 1.71 V, res and cap high) and ff_cold (ff, 1.89 V, res and cap low), each at -40 C
and 105 C, and at 27 C for the filter values. All figures are from schematic netlists of pll_bias
and pll_lf, with the lvt preset gates on the zero node and the five-tap ladder. Each run took
about 2 s.

The bench presets vctrl through the steps vc_lo to vc_hi, back to vc_lo, then vc_mid, vc_ml, vc_mh
and vc_ml, 1.2 us each, and gives the time from the gate's edge until vctrl last enters 2 mV of
the tap. The load on vctrl is 110 fF, an estimate of the ring's starving gate and the pump's
output drains.

| Settling (ns) | tt -40 C | tt 105 C | ss -40 C | ss 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|
| vc_lo to vc_hi | 320.2 | 337.5 | 425.0 | 430.0 | 240.5 | 258.3 |
| vc_hi to vc_lo | 281.9 | 310.2 | 356.5 | 390.8 | 216.5 | 238.8 |
| vc_lo to vc_mid | 291.7 | 319.5 | 372.8 | 405.9 | 223.4 | 245.8 |
| vc_mid to vc_ml | 226.0 | 251.8 | 286.0 | 317.6 | 174.2 | 194.4 |
| vc_ml to vc_mh | 265.3 | 284.2 | 346.5 | 361.3 | 201.6 | 218.5 |
| vc_mh to vc_ml | 264.6 | 294.9 | 336.9 | 373.6 | 203.0 | 227.0 |
| preset_settle_ns (worst) | 320.2 | 337.5 | 425.0 | 430.0 | 240.5 | 258.3 |
| preset_tau_ns (slowest tail) | 53.8 | 59.3 | 72.2 | 75.9 | 40.5 | 45.1 |
| preset_leak_na | 0.0005 | 0.139 | 0.0005 | 0.139 | 0.0006 | 0.139 |

The worst settling is 430 ns, at ss and 105 C from vc_lo to vc_hi, against the row's 490 ns. The
leakage is the net current that the five off gates put into the filter with vctrl held at vc_mid.
At 105 C it is the same at every process corner, which points to junction leakage of the gate
diffusions rather than channel current. It is under 0.5% of the 30 nA that the static phase error
budget gives to leakage.

The filter values come from an .ac run of pll_bias and pll_lf with the gates off and vctrl held
at vc_mid, fitted by `hebe.preset.fit_filter`. The largest relative misfit of the admittance was
under 5e-6 at every point.

| Filter | tt 27 C | ss 105 C | ff -40 C | tt -40 C | tt 105 C | ss -40 C | ss 27 C | ff 27 C | ff 105 C |
|---|---|---|---|---|---|---|---|---|---|
| R1 (kohm) | 11.885 | 14.043 | 9.929 | 11.553 | 12.434 | 13.048 | 13.423 | 10.215 | 10.686 |
| C1 (pF) | 26.782 | 29.931 | 23.782 | 26.781 | 26.784 | 29.928 | 29.929 | 23.783 | 23.784 |
| C2 (pF) | 1.814 | 2.032 | 1.607 | 1.814 | 1.814 | 2.032 | 2.032 | 1.607 | 1.607 |

## Gate sizing runs

These ran the bench's transient deck, as written at ss, with the gate lines of `pll_lf` replaced.
The earlier regular gates (nfet 2/0.5 beside pfet 4/0.5 at every tap) were still short of vc_hi
1.2 us after the step from vc_lo, on vctrl by 232 mV at tt and -40 C, 274 mV at ss and -40 C and
165 mV at ss and 105 C, and on nz by 204, 248 and 126 mV. With the lvt gates at their first widths
(vc_lo nfet 10 um, vc_hi pfet 24 um), the worst step at ss was 478 ns at -40 C and 476 ns at
105 C. A vc_hi pfet of 48 um gave 425 and 430 ns, and a vc_lo nfet of 20 um took vc_lo at ss and
105 C from 427 to 390 ns. Every width doubled gave 426 ns and every width four times 401 ns at ss
and -40 C.

## Bands after the ladder split

`signoff sim signoff/pll.toml bands --corner tt` with the five-tap pll_bias met its rows at both
temperature ends: vco_top_mhz 1185.1 and 1100.5, vco_bottom_mhz 310.66 and 300.81,
band_overlap_pct 38.48 and 39.88 (-40 C, 105 C). The ring cell held uncommitted changes at the
time, so these figures check the new instance line, not the ring.

## Loop after the port change

`signoff sim signoff/pll.toml loop --corner tt` with the new pll_core ports and preset gates, from
schematic netlists, locked (locked 1, static_phase_error_ps 52.6, ref_spur_dbc -60.2, power_mw
3.53, band 13, trim 5, loop_devices 492) in 7.2 minutes alone. The loop bench, the ring and the
model held uncommitted changes at the time, so this checks the instance lines and the open-loop
presets, not the loop figures.
