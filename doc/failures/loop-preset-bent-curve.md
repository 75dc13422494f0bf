# Loop preset missed the locked control voltage

The loop bench first set vctrl from straight lines between the band's frequencies at the three
ladder taps. The tuning curve is S-shaped, so at tt the preset landed 77 mV above the locked
value instead of 30 mV, and the loop slewed to a 1.97 ns phase error before pulling in. The bench
now refines the estimate with two secant steps of open-loop runs and prints preset_offset_mv, which
must stay under the 50 mV that the plan allows.
