# Loop run past its time limit at ff_cold

The equivalent mux load left the drains of its input devices floating, as single nodes with only
junction capacitance. At ff, -40 C the open-loop runs took about ten Newton iterations a time point
with rejected points, and the closed loop at ff_cold did not finish within the bench's 30 minutes.
Tying those terminals to the rails cut the iterations to under five a point with none rejected,
and halved the run time.
