# Bandwidth over 5 MHz at tt once the model carried the pump's charge delay

The blocks bench at tt, run after the model took the pump's measured charge delay (4.40 ns) beside
the 5 ns sampling delay and after the gain count moved beside the lock point, gave 5.44 MHz and
49.91 degrees for 500 MHz in band 7 trim 4, one of the codes that the logic can store there. K0 = 76
had been set before either change, on the nominal codes only, and the extra delay costs about four
degrees at the highest crossovers.

K0 was swept in the model over every stored code of the three corners' new parameter files. From
72 up the tt code above stays at trim 4 (5.44 MHz, 49.9 degrees); at 67 to 70 the margin falls to
50.64 degrees at ss_hot, 600 MHz, band 13 trim 3; at 65 and 66 every code gives 2.14 to 4.35 MHz and
at least 52.79 degrees; at 64 and below the least bandwidth falls under 2 MHz. K0 is now 66 in the
model and the logic, and the pump bench measures its pulse gain at the nominal 800 MHz trims that
K0 = 66 gives (2, 2 and 3 at tt, ss_hot and ff_cold).
