# Model preset with one time constant missed the cold preset

The blocks bench fitted one preset time constant per tap to the filter's preset runs and stopped
when the fit departed from the run by more than 2% of the step in rms. At ss, 1.71 V and -40 C the
preset from vc_lo to vc_hi departed by 16.8 mV against 11.6 mV allowed, so the bench stopped
before the tuning curves and the crossing had no model figures. The pfet that presets vc_hi
saturates while most of the step lies across it: the fitted gate conducts 0.25 mS with 0.58 V
across and 0.55 mS within 20 mV of the tap, so the preset starts slower than its tail.

The model now takes each tap's gate as a conductance against the voltage across it, fitted from the
same runs with the zero node saved, and integrates the filter through it. The worst rms departure
at that corner is 3.17 mV (vc_lo) and 2.98 mV (vc_hi), and the bench runs through.
