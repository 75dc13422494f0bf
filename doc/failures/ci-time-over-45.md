# CI over 45 minutes after the loop bench was shortened

The loop bench from the model's quiet start brought its own runs to 16.8 to 21.2 minutes a corner,
but the clean-clone CI runs of 733ad87, b955eb6 and a88ed05 still took 67.0, 76.3 and 68.2 minutes
(`doc/runs/2026-12-24-ci-14.md` to `-ci-16.md`), against the 45 asked. Eight sign-off runs at a
time put a load of 13 to 17 on eight cores and slowed every run, and with six the drift runs
started late and the short pump, monitor, latch and preset runs trailed them.

Cause: the total simulation, not the loop bench. At tt, with the figures taken for every corner,
the pll configuration asks about 424 processor-minutes, or 53 minutes of eight busy cores
(`doc/runs/2026-12-24-bench-cpu.md`). Most of it is runs of the drawn ring (drift, phases, bands,
band hold, the blocks bench's tuning tables), and the blocks bench runs six times in the fault stage.

Fix so far: the drift runs start before the band-hold runs and the blocks faults are listed first.
The CI run of 2e7cd62 took 53.9 minutes, its stages close to the bound
(`doc/runs/2026-12-24-ci-17.md`). The rest waits for less simulation per ring run, which the folded
ring with its smaller node wire and devices is to give. `ci_time` stays in `signoff/pending`.
