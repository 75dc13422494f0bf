# Model step response one cycle ahead of the transistors

In the loop bench at tt the transistor offset stayed at -100 ps for the first reference cycle after
the step (-100.67 and -100.60 ps), while the model had already moved to -93.75 ps, so the model
ran about one cycle ahead and `model_error_pct` was 15.52%. The bench's pairing of edges was
right, and the divider added no cycle: the fdiv edge follows the ring's ph0 edges by the measured
divider delay, and the ring's own edges had moved by only 0.95 ps before it.

The cause is the pump. Its output charge for a changed pulse arrives well after the pulse. In the
pulse sweep at trim 3, about a tenth of it has reached vctrl 2 ns after the fref edge and two
thirds after 5 ns, and its centroid lies 4.40 ns behind the pulse (4.69 ns at ss, 1.71 V, -40 C).
The model delivered it at the pulse. A smaller part comes from the transient deck itself. Moving
the reference source's breakpoints by 100 ps, with the source disconnected from the circuit, moved
the ring's edges ahead by 0.9 ps more in every reference cycle (25 ps steps, 50 a cycle), and by
less than 0.014 ps with 5 ps steps.

The model's pump now follows the detector after the measured charge delay (`pump.delay_s`), which
the blocks bench and the loop bench take from the pulse sweep, and the linear analysis adds it to
the sampling delay. The loop bench now takes the first compared edge from the reference source
edges that the step moved, so a source edge just before the step whose crossing lands after it can
no longer shift the comparison by one cycle.

The loop bench still runs with 25 ps steps, so its transistor response carries that drift while
the offset lasts. A 5 ps step removes it, at about five times the run time.
