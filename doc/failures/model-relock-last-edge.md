# Relock judged unsettled at ff_cold

The first relock figure at ff_cold was 12.000 us, the whole run, while tt and ss_hot gave 1.69 and
1.79 us. The loop had settled. The run stopped on its last fref edge, and at ff_cold the pump's zero
offset is +2.2 ps, so the last fdiv edge fell after the end of the run and that cycle's offset was
missing, which the settling check takes as a slip. The relock run now continues half a reference
period past its last fref edge, and ff_cold gives 0.74 us from the same parameter file.
