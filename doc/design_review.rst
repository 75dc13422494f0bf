Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. Each finding below holds for the plan as written and was fixed there
before the first circuit. A second set of cases (S1 to S4) was read from the plan later and
checked against the design as it now stands. A third set (P1 to P7) was read from the netlists
and waveforms of the first closed loop on transistors, and four of them were measured with short
probes of those netlists. A fourth set (D1 to D8) came up while the detector and pump were drawn
and put back into the loop, and while the phases, band-hold and crossing benches were first run.
The last column names the test or run that covers the case, or says
plainly that none does yet.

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
     - Logic bench case ``trim_saturation`` and the start-up cases, whose codes are checked
       against the model's own search; model rows loop_bandwidth and phase_margin at every
       rate and corner.
   * - R2
     - Bands judged in a wider window than calibration uses, and a search that keeps one
       side of the target, set ``cal_fail`` for a rate that locks.
     - serious
     - Bands judged at the ladder's own taps, the neighbouring band counted too, 20%
       overlap budgeted inside the window.
     - ``bands`` rows (band_top, band_bottom, band_overlap) at the ladder's taps. Logic bench
       cases ``rate_between_bands``, ``lowest_band``, ``highest_band`` and
       ``rate_out_of_reach``.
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
     - Logic bench cases ``writes_during_calibration``, ``write_during_acquisition`` and
       ``writes_repeated``.
   * - R6
     - A 32-cycle window misses a loop 2% off frequency, and a stopped reference freezes lock.
     - moderate
     - Slips accumulated from a free-running Gray counter, and an fdiv-clocked watchdog.
     - Logic bench cases ``off_frequency_0p5``, ``off_frequency_2`` and
       ``reference_stopped``.
   * - R7
     - Lock stays high through acquisition after a rate change, and lol set then stays set.
     - moderate
     - Lock drops at each write, lol is armed only from the next lock.
     - Logic bench cases ``rate_change_500_to_800`` and ``writes_repeated``.
   * - R8
     - The divider's clocked gates load ph0 with 4 to 6 ps of state-dependent delay.
     - moderate
     - Every buffer drives an identical tap inverter, and only ph0's tap feeds the divider.
     - Built in ``pll_buf`` and ``pll_core``, and since P7 the tap is two stages. The
       ``spacing`` development bench holds the real divider without mismatch. The ``phases``
       bench is not built yet.
   * - R9
     - The spacing budget added mismatch terms linearly, 9 ps against an 8 ps row.
     - moderate
     - Root-sum-square of the 3-sigma terms, plus 1 ps systematic.
     - Not covered yet. The ``phases`` bench is not built.
   * - R10
     - A 3.2 MHz crossover gives a closed-loop bandwidth of 5.45 MHz.
     - moderate
     - The figure is the closed-loop -3 dB frequency, the crossover sits near 2 MHz.
     - Filter sized for a 2 MHz crossover. The model's loop_bandwidth row is the closed-loop
       -3 dB frequency of the reference-to-output phase transfer.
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
     - Built in ``pll_ctrl``. Logic bench case ``fdiv_edge_sweep`` moves fdiv from -4 to
       +4 ns around the fref edge with 0.2 ns rms of seeded jitter and sees no slip.
   * - S4
     - A signed static phase error of -200 ps passes a row with a maximum of 100 ps.
     - moderate
     - The loop bench prints the magnitude of the mean offset, and the signed value apart.
     - ``tests/test_measure.py`` checks leading and lagging offsets of 130 and 210 ps.
   * - P1
     - The bottom plates of the off bank capacitors floated, dipped below ground until their
       switches conducted, and pumped their own level. With vctrl held in band 15 at ss, 105 C
       the ring drifted 0.455% from 100 ns to 3 us after start and 0.496% after a band change,
       which was the slow tail of the loop at ss_hot.
     - serious
     - A minimum nfet across each bank capacitor, gated by its band bit, holds an off plate
       at the mean of its own ring node. The plates swing 0.23 to 1.58 V, so both junctions
       stay reverse-biased. The fastest band is about 4% slower.
     - ``drift`` bench, row bank_drift (at most 0.05% at every corner, -40 C and 105 C),
       worst 0.0006%.
   * - P2
     - The down path's diode node c had no standby and idled in subthreshold. At ss_hot,
       trim 5, the down path delivered nothing for 6 cycles, and after an offset step from
       -620 ps to 0 the charge per cycle took 12 cycles to settle within 2%.
     - serious
     - The down current comes from cascoded, trimmed pfet legs steered into the nfet mirror
       input b, so each path passes one mirror that the standby keeps on. The up cascode
       follower runs at one unit with 12 um cascodes.
     - Pump figures in ``blocks``, row pump_settle (at most 3 cycles), 2 at every corner.
       Row static_phase_error at every corner.
   * - P3
     - The pulse bench gave a zero offset of -36 ps at ss_hot and -12 ps at tt where the
       loop sat at -110 and -43 ps. It used 100 ohm sources, no wire loads, vctrl held on a
       source and other trims.
     - serious
     - The pulse bench is built on the core's wiring with the real receiver, divider and tap,
       the wire loads, pll_lf on vctrl and the trims calibration chooses.
     - ``cp_zero_offset_ps`` in ``blocks`` against ``phase_offset_before_step_ps`` in
       ``loop``: within 0.7, 1.4 and 3.2 ps at tt, ss_hot and ff_cold in
       ``doc/runs/2026-12-22-ci-3.md``. Not a row, because benches share no results.
   * - P4
     - The trim read the window secant of S-shaped tuning curves. From the closed-form loop,
       the local gains at 800 MHz gave 5.5 MHz at tt and 7.0 MHz with 49.6 degrees at
       ff_cold.
     - serious
     - Two more ladder taps, vc_ml and vc_mh at 0.42 and 0.52 of vdda, and the gain counted
       between them over 256 cycles, next to where the loop sits. K0 = 101, set from the
       model for 3.2 MHz at N = 8 and tt. The curves were not straightened, because
       degenerating the starving device costs range at ss_hot.
     - Rows loop_bandwidth and phase_margin at every rate and corner, from each rate's
       lock-point gain in the model.
   * - P5
     - Presetting vctrl through pre_hi left it 181, 228 and 110 mV short of vc_hi after
       2.9 us at tt, ss and ff at -40 C, and 46 mV short at ss and 105 C.
     - serious
     - lvt preset gates on the zero node, so C1 no longer charges through R1, one device type
       for each tap level. The preset wait is 70 reference cycles.
     - ``preset`` bench, row preset_settle (at most 490 ns at every corner, -40 C and
       105 C), worst 430 ns at ss, 105 C. Off leakage 0.14 nA at ff, 105 C.
   * - P6
     - The loop at ss_hot was judged unsettled, and the lock test passes a loop that
       drifts 1.2 ps in 20 cycles.
     - moderate
     - The reference step comes at 2.5 us. The loop bench prints ``settled_before_step`` and
       the offset drift before the step and at the end, judges the static phase error on
       both windows, and the model's step response refuses an unsettled start.
     - ``loop`` bench figures. Drift before the step under 0.6 ps at every corner.
   * - P7
     - The divider's load on tap 0 alone skewed the phases, 1.3, 3.2 and 0.6 ps of
       systematic spacing error at tt, ss_hot and ff_cold.
     - moderate
     - A two-stage tap in every buffer, so every ring node and first tap stage carries the
       same load and the divider sits one stage further from the ring.
     - ``spacing`` development bench with the real divider and no mismatch, 0.002, 0.004 and
       0.002 ps. The phase_spacing rows stay pending until the ``phases`` bench exists.
   * - D1
     - The drawn detector's reset overlap was 301, 388 and 240 ps at tt, ss_hot and ff_cold,
       36 to 39% longer than the schematic's, from 2 to 6 fF of wire on each node of the
       reset loop, and 3% inside the 400 ps that the pump's mismatch allows.
     - moderate
     - The output inverters' nfets and the b-node pull-ups widened, both flip-flops alike.
       Drawn overlap 245, 310 and 197 ps.
     - Row reset_overlap of ``signoff/pfd.toml`` (100 to 400 ps, extracted, every corner).
   * - D2
     - The up legs drawn as single wide nfets read 5% more current a micron in the kit's
       model than four 4 um units, so the schematic hid a 5% up and down mismatch that the
       drawn repeated units showed.
     - moderate
     - Up legs repeated as 4 um units in the schematic too, like the down legs.
     - Row current_mismatch of ``signoff/cp.toml`` (at most 8%, extracted): 5.35, 5.02
       and 5.67%.
   * - D3
     - The drawn pump's pulse gain was 1.26, 1.41 and 1.22, against about 1 on the
       schematic, because the steered nodes carry 14 to 30 fF of wire. With K0 = 101 the
       model gave up to 5.59 MHz, and five rate and corner pairs missed the 5 MHz limit.
     - serious
     - K0 set again from the model on the drawn parameter files, 76, in the model and the
       logic. The pulse gain itself was not brought back to 1.
     - Rows loop_bandwidth and phase_margin at every rate and corner.
   * - D4
     - The loop bench built its model with a pulse gain of 1, so with the drawn pump the
       model agreement fell to 18.3 and 18.5% at ss_hot and ff_cold against the 20% limit.
     - moderate
     - The loop bench measures the pulse transfer at its own trim, beside the loop run, and
       gives it to the model.
     - Row model_agreement at every corner.
   * - D5
     - With fixed-seed mismatch the phase spacing reached 9.73 ps at tt (4 of 20 samples over
       8 ps), mostly from the buffer's 1.5 um output nfet on falling edges.
     - serious
     - The buffer's output nfet as wide as its pfet, 3 um. The ring runs about 3% slower.
     - ``phases`` bench, rows phase_spacing (20 samples at tt) and phase_spacing_corners.
   * - D6
     - The three-stage buffer of D2 spreads the phases under mismatch: 15.71 to 40.47 ps over the 20
       samples at tt in the CI run of 4354c27, against the specification's 8 ps, where the
       single-stage buffer gave 6.96 ps for the worst sample. Without mismatch the spacing error is
       3.446 ps at ss_hot and 2.6 ps at ff_cold. The minimum first stage carries the mismatch of
       every edge, and its delay is longer than a phase spacing.
     - serious
     - Two stages, the first 5.6/3 um and the only load on the ring node, the output pfets hvt
       so that rising and falling delays match. 2.539 to 6.516 ps over the 20 samples, and the
       top band at ss, 1.71 V, -40 C falls to 813.10 MHz (``doc/runs/2026-12-24-buf-match.md``).
     - Row phase_spacing (``doc/failures/buf-taper-spacing.md``), and band_top, whose margin is
       listed as ring_speed_margin in ``signoff/pending``.
   * - D7
     - The band search set the side of the gain count. A band just above the target at vc_mid
       whose 64-cycle window there read 64 edges was kept as the searched band, so its gain was
       counted above vc_mid, while it locks below it. At ff_cold, 800 MHz in band 9 could store trim 7 or 8 from 162 to 178 MHz/V against
       299 MHz/V at its lock point, 6.35 and 7.13 MHz in the model.
     - serious
     - The chosen band is counted at vc_mid first over the 512-cycle gain window. A count over
       512 sends the second count to vc_ml, any other to vc_mh.
     - Logic bench case ``gain_side`` (a vc_mid gain count one edge either side of 512) and the
       start-up cases against the model's outcomes. Rows loop_bandwidth and phase_margin at every
       rate and corner (``doc/failures/gain-count-side.md``).
   * - D8
     - The loop bench at ff_cold never reached model_agreement. At its 25 ps step the closed loop
       wandered by 5 to 10 ps over about 1 us, so it was never settled at the reference step, and
       once it settled at 12.5 ps the model's settled start read a NaN, because the divider lags
       the reference by 3.4 ps there and the model stopped at the last reference edge.
     - serious
     - Every run of the loop bench at 12.5 ps, the reference step at 2.4 us, and the model run half
       a period past its last reference edge (``doc/runs/2026-12-24-loop-step.md``).
     - Row model_agreement at every corner, and a model test with a zero offset of either sign
       (``doc/failures/model-lagging-divider.md``).
