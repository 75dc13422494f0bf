# The phase buffer's output inverter took the ring's top band below 800 MHz

The drawn phase buffer drove its phase output with a 6.2/3 um inverter straight from the ring node, so every ring node carried that inverter's gates, its gate-drain overlap to the switching output, and 2.04 fF of extracted wire. With the drawn ring, band 15 at vc_hi ran 799.8 MHz at ss, 1.71 V and -40 C, and the top band missed 800 MHz. Halving the output inverter to 3.1/1.5 um raised the band to 833.3 MHz in a plain-ngspice probe on the extracted ring, but it would also halve the drive into the mux load.

The buffer is now three tapered stages: a 0.84/0.42 um first stage on the ring node, a 2.6/1.3 um second stage and the unchanged 6.2/3 um output stage. The tap inverter is driven from the first stage's output, so the tap still follows the input and the divider stays two stages from the ring. Each ring node now carries one minimum-sized inverter and 0.64 fF of extracted wire, and band 15 at vc_hi runs 868.75 MHz at ss, 1.71 V and -40 C (bands bench, extracted ring and buffer).
