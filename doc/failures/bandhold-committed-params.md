# Band-hold bench stopped at the crossings

The band-hold bench took the pump's pulse gain and the sampling delay from the committed parameter
file of its corner, `model/params/CORNER.toml`. A crossing has no such file, so at ss_cold the bench
stopped at once with "cannot read parameter file", and at the locked corners its figures rested on
a file that an earlier blocks run had written rather than on its own simulations.

The bench now runs the pulse sweep of the drawn detector and pump itself at the corner's
temperature and the nominal 800 MHz trim, beside its frequency runs, and takes the pulse gain and
the pump's charge delay from it, with the 5 ns sampling delay as a constant. Its cells now include
every leaf that the pulse deck holds, in the sign-off and the crossings configurations alike.
