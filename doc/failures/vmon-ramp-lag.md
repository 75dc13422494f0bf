# Drift monitor trips read late on a ramp

The monitor's first stage sits at a rail until vctrl nears a tap, and its output then settles in
about 120 ns. On the bench's first ramp of 0.1 V/us the trips came 12 to 16 mV late, so the
hysteresis read 17 to 25 mV where DC sweeps of the same netlist gave 4.0 to 4.4 mV. DC sweeps were
tried in its place. Under signoff's ngspice settings (`ngbehavior=hsa`) a sweep through the
hysteresis band flipped state at 13 points of 6,400, with 2,108 rounds of gmin stepping, and took
80 s, while the same deck without those settings swept cleanly in 1.6 s.

The bench now takes each trip from the 0.1 V/us ramp and then from two more runs that start just
before it, at 10 mV/us over about 28 mV and at 1 mV/us over 3.5 mV, which leaves about 0.1 mV of
lag. A trip that comes during the fast approach of a pass fails the bench.
