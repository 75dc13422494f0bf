Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. Each finding below holds for the plan as written and was fixed there
before the first circuit. A second set of cases (S1 to S4) was read from the plan later and
checked against the design as it now stands. The last column names the test or run that
covers the case, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump trim counted N twice, so the loop crossed at 1.8 MHz with 46 degrees at
       ff, -40 C, N = 5.
     - serious
     - ``trim + 1 = round(K0 / dcount)``, saturated to 1..16.
     - Not covered yet. The trim law sits in the logic and the model, neither of which is
       built. The loop bench applies the same law to its open-loop counts.
   * - R2
     - Bands judged in a wider window than calibration uses, and a search that keeps one
       side of the target, set ``cal_fail`` for a rate that locks.
     - serious
     - Bands judged at the ladder's own taps, the neighbouring band counted too, 20%
       overlap budgeted inside the window.
     - ``bands`` rows (band_top, band_bottom, band_overlap) at the ladder's taps. Logic cases
       not covered yet.
   * - R3
     - A starved ring can be slowest cold, so a ring that just meets 800 MHz at ss, 105 C
       misses it at ss, -40 C.
     - serious
     - Band rows at -40 C and 105 C at every corner, and crossing runs outside CI.
     - ``bands`` rows at both temperatures. The crossing runs have not been made yet.
   * - R4
     - Standby current through the output pair and up/down mismatch with a slow reset gave
       100 ps of static phase error by themselves.
     - serious
     - Net idle current at most 0.25% of Icp and mismatch times reset overlap at most 40 ps,
       over the pump window and both temperature ends.
     - ``pump`` bench figures (cp_idle_pct, cp_mismatch_pct, cp_window_pct) and the
       ``loop`` row static_phase_error.
   * - R5
     - A rate written during start-up loads codes that were never searched.
     - serious
     - Writes during calibration are held, and only the sequencer drives the codes under hold.
     - Not covered yet. The logic is not built.
   * - R6
     - A 32-cycle window misses a loop 2% off frequency, and a stopped reference freezes lock.
     - moderate
     - Slips accumulated from a free-running Gray counter, and an fdiv-clocked watchdog.
     - Not covered yet. The logic is not built.
   * - R7
     - Lock stays high through acquisition after a rate change, and lol set then stays set.
     - moderate
     - Lock drops at each write, lol is armed only from the next lock.
     - Not covered yet. The logic is not built.
   * - R8
     - The divider's clocked gates load ph0 with 4 to 6 ps of state-dependent delay.
     - moderate
     - Every buffer drives an identical tap inverter, and only ph0's tap feeds the divider.
     - Built in ``pll_buf`` and ``pll_core``. The ``phases`` bench, which holds the real
       divider, is not built yet.
   * - R9
     - The spacing budget added mismatch terms linearly, 9 ps against an 8 ps row.
     - moderate
     - Root-sum-square of the 3-sigma terms, plus 1 ps systematic.
     - Not covered yet. The ``phases`` bench is not built.
   * - R10
     - A 3.2 MHz crossover gives a closed-loop bandwidth of 5.45 MHz.
     - moderate
     - The figure is the closed-loop -3 dB frequency, the crossover sits near 2 MHz.
     - Filter sized for a 2 MHz crossover. The model row is not covered yet.
   * - R11
     - Whole mux4_1 cells as phase loads put about 1,130 devices in the loop deck.
     - moderate
     - The loop deck loads each phase with the mux's data-input transistors and the wire.
     - ``loop`` prints loop_devices, and its run time is recorded under ``doc/runs``.
   * - S1
     - Four inverting pseudo-differential stages hold a latched state with both nodes of
       each pair equal (11, 00, 11, 00), so fdiv stays still and every band counts 0.
     - serious
     - Held for the first ring, whose 0.75 um latch nfets lost to the ring pfets. The latch
       nfets are now 3.75 um against 6 um ring pfets, so the state no longer holds.
     - ``latch`` bench and row ring_start, at every corner and at -40 C and 105 C.
   * - S2
     - A band chosen at one temperature end leaves too little control range for drift to
       the other end while locked.
     - serious
     - Holds only thinly. Every band kept at one end still reaches its rate between the
       ladder taps at the other end, with margins down to 1.1% of the rate at ff and 1.2% at
       tt (``doc/runs/2026-12-21-band-drift.md``).
     - Not covered by a row yet, and listed in ``signoff/pending``. The ``bands`` bench judges
       each temperature with every code free.
   * - S3
     - In lock the Gray fdiv count changes just as the fref domain samples it, so a locked
       loop can read 31 or 33 and set lol.
     - serious
     - Sample the Gray count on the falling fref edge, half a period from the locked fdiv
       edge.
     - Not covered yet. The rule stands in ``signoff/pending`` until the logic is built.
   * - S4
     - A signed static phase error of -200 ps passes a row with a maximum of 100 ps.
     - moderate
     - The loop bench prints the magnitude of the mean offset, and the signed value apart.
     - ``tests/test_measure.py`` checks leading and lagging offsets of 130 and 210 ps.
