# Drawn pump raised the loop bandwidth past 5 MHz

With the drawn detector and pump in the blocks bench, and K0 still at 101, the model put the closed-loop bandwidth at 3.52 to 5.20 MHz at tt, 4.22 to 5.41 MHz at ss_hot and 4.60 to 5.59 MHz at ff_cold, so five rate and corner pairs missed the 5 MHz limit (build/lead/blocks-*-ext). The pump's pulse gain, the charge per cycle against the detector offset over the unit current times the trim, was 1.26, 1.41 and 1.22 on the drawn pump against 0.99 to 1.07 on the schematic. The wiring of the steered nodes (xu, du, xd and dd, 14 to 30 fF each in this floorplan) carries charge with every pulse, and the schematic with those capacitors added gave the same rise. The trim law counts the oscillator's gain alone, so a pump that delivers more charge a pulse moves every bandwidth up by the same share.

K0 was set again from the model on the drawn parameter files, with the rule that set it first (N = 8 at 3.2 MHz before the trim is rounded). That gave 80 at tt and 63 to 64 at the other two corners, and 76 was chosen because it keeps every rate and corner inside 2.8 to 3.7 MHz. The logic takes the same value. The blocks bench then gave 2.94 to 3.54 MHz at tt, 2.83 to 3.52 MHz at ss_hot and 3.53 to 3.64 MHz at ff_cold, with at least 56.8 degrees (doc/runs/2026-12-22-extracted-loop.md).

The pulse gain itself was not brought back to 1. A tighter floorplan of the pump's steering rows would shorten those wires.
