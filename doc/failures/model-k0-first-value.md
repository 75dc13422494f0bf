# K0 set from nominal pump figures

K0 was first set to 130 from the tt tuning curves with the pump taken at its nominal 5 uA unit and
unit pulse gain, before the ring's buffers and bank plates changed. The blocks bench then gave, with
the measured pump and the new curves, 3.9 to 5.0 MHz at tt, 4.4 to 5.3 MHz with margins down to
50.5 degrees at ss_hot, and 4.9 to 5.1 MHz at ff_cold, so five rates missed the 5 MHz limit. The
measured gain counts fell to 18 to 23 (23 and 24 in the first estimate), which raised every trim
by one or two steps.

K0 is now 101, the value that puts N = 8 at 3.2 MHz at tt from the measured parameter file before
the trim is rounded. The blocks bench then gave 2.76 to 4.37 MHz with at least 54.1 degrees at
every rate and corner. K0 must be set again whenever the tuning curves or the pump
unit move, and the logic takes the same value.
