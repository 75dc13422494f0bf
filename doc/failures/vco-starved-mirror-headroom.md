# A ring starved from one reference still drifted two ways

A ring starved on both sides by mirrors of one reference current (a threshold-difference core
inside the oscillator, with a differential pair against a local ratiometric tap for the control)
drifted from -40 to 105 C by +3.3% at vc_mid in band 15 and +6.1% in band 11 at ss, 1.71 V, high
passives, and by -0.7% in band 0 at ff, 1.89 V, low passives. The reference itself drifts by the
same amount at every process (-7.8% with equal twins, about -12% with the lvt twin at 15 of
20 um), so the split does not come from the reference.

The cause is that the ring does not draw the reference current. During oscillation the starved
rails sit 0.10 to 0.26 V from their supply, so the starving mirrors work out of saturation, most at
ss and -40 C. There the ring current is set partly by the ring's own devices, and it falls by only
2.6 to 3.8% from -40 to 105 C at ss against 7.5 to 9.2% at ff. Longer and wider mirrors and a wider
ring narrowed the split between ss and ff from about 7% to about 4%, but did not remove it.

A second mechanism acts at the bottom of the window. At ss and -40 C the tail on the pair's vctrl
side leaves saturation below vc_ml, its source falls near ground, and the lvt input device then
conducts by its own threshold, as the single control device of the first round did. The drift at
vc_lo reaches +15 to +27% at ss, and the curve steepens to 550 to 1050 MHz/V between vc_lo and vc_ml.

The ring was left unchanged. The band-hold miss that follows on that candidate (-1.03% at ss_hot,
for rates stored at 105 C and judged at -40 C) went away with a reference falling 1.5% more
(3.32% at ss_hot), but the drift then stays at +5.3% in band 11 at ss and -0.8% in band 0 at ff.
The figures of every candidate are in the record of the second round of ring drift attempts.

That candidate also missed bank_drift at ss_hot (1.18% against at most 0.05% with vctrl held near
800 MHz). Its cause was not found; the oscillator's own reference and its large ring mirrors, which
the committed ring does not have, are the first place to look.
