# Equivalence check past its 5 minutes in CI

The clean-clone CI run of 733ad87 ended the `flow` bench in error: the routed netlist of
`pll_ctrl` (2,407 cells after the watchdog-return and slip-return changes, 2,007 before) went
through the flow in 12 minutes, and the equivalence check against synthesis then ran past the 5
minutes that `bench/flow.py` gave it, beside the loop, blocks, drift and bandhold runs (load 13 to
16 on eight cores). The same check had passed on two threads alone within the bench's 16 minutes
(`doc/runs/2026-12-24-logic-v2.md`). setup_slack, hold_slack and flow_violations gave no value.

Cause: a wall-clock guard sized on an idle machine and a smaller netlist. The proof itself is
bounded by its induction length, so the guard only has to catch a hang.

Fix: the guard is 30 minutes, inside the bench's 60 in `signoff/pll.toml`.
