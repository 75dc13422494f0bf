# A fine current with a fixed unit gave uneven steps

The first fine control added code x unit to the ring's starved node through one mirror, with the unit
taken from a copy of the lvt starving device at the window's centre and the ring starved mostly by
xmctl (48 um). At tt and vc_ml in band 8 the codes 0, 256 and 511 gave 473, 529 and 542 MHz: the
starved node fell from 0.26 to 0.15 V as the code rose, the ring's own nfets took over the current, and
the upper half of the code moved the ring by 2.5% against 11.8% for the lower half. With the ring
starved harder (xmctl 16 um, node near 0.5 V) the frequency still grew as about the 0.85 power of the
current, and a unit that gives 0.1% at code 511 then gives 0.25% or more at code 0, so no unit size
meets 0.1 to 0.25% at both ends with the reach that ff needs.

The fix is a feedback device (xfb) that returns a share of the dac current to the unit reference, so
the unit grows with the code and each step stays a near-fixed share of the rising ring current, and a
standing current (xmbase) from the same reference that carries most of the ring current, so the ring
stays starved and the dac's steps do not depend on the process.
