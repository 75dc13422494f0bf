# The first unreachable-rate scale still locked at 800 MHz

The package model's band scale, a test hook that makes a rate unreachable so that cal_fail can be
seen, was first set to 0.68 at tt. Band 15 then runs at 751 MHz at vc_hi, so the bracket of the
800 MHz calibration failed and cal_fail was set as intended. The logic still loads the kept band of
a failed rate and releases the loop, and the loop drove vctrl towards the supply, where the tuning
curve continues as a straight line past vc_hi + 50 mV and reaches 804 MHz at 1.8 V. The example testbench saw
lock asserted at 800 MHz beside cal_fail and failed.

The scale for the testbench is 0.65, which leaves band 15 at 769 MHz at the supply on that line, so
800 MHz lies out of reach at every control voltage while 700 MHz still brackets at vc_hi. The model
and the logic are unchanged. What the transistor ring does beyond vc_hi + 50 mV is not measured, so
whether the IP can assert lock beside cal_fail is not known from these runs.
