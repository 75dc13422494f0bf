# Preset gates too weak for the upper taps when cold

The filter's preset gates were first one regular pfet (4/0.5) beside one regular nfet (2/0.5) for
each tap, connected to vctrl. Presetting vctrl from 0.5 V through pre_hi left it short of vc_hi
after 2.9 us by 181 mV at tt, 228 mV at ss and 110 mV at ff, each at -40 C, and by 46 mV at ss and
105 C. The same gates, repeated for all five taps in the preset bench, were still short of vc_hi
1.2 us after a step from vc_lo:

| Gates | tt, -40 C | ss 1.71 V, -40 C | ss 1.71 V, 105 C |
|---|---|---|---|
| regular, on vctrl | 232 mV | 274 mV | 165 mV |
| regular, on nz | 204 mV | 248 mV | 126 mV |

Two causes add up. At vc_hi the pfet has about 1.1 V of gate drive with 0.6 V of reverse body
bias, so it sits near its threshold when cold, and the nfet carries about 1.1 V of source-body
bias and is nearly off. The mid taps (0.47 and 0.52 of vdda) fall between the two devices in the
same way. Second, a gate on vctrl charges C1 through R1, a time constant of about 360 ns, where
the ladder tap alone would give about 45 ns.

The gates are now lvt devices connected to the zero node nz, so C1 is charged directly and vctrl
follows through R1 and C2 (about 21 ns). Each tap has the device type that conducts at its level:
an nfet alone at vc_lo and vc_ml, both types at vc_mid and vc_mh, a pfet alone at vc_hi. Widths
were raised until the ladder's own resistance set the settling at ss. Doubling the vc_hi pfet
from 24 to 48 um cut the worst step at ss from 478 to 425 ns at -40 C, and doubling the vc_lo
nfet from 10 to 20 um cut vc_lo at ss and 105 C from 427 to 390 ns. Four times every width gave
401 ns at ss and -40 C, so the remaining time belongs to the ladder.
