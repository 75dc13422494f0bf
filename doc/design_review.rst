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
     - A band chosen cold does not hold 800 MHz hot at tt: band 12 reaches 794.7 MHz at vc_hi
       at 105 C. Adjacent bands overlap by about 10% of the rate, and the ring slows by 5.6%
       from -40 to 105 C.
     - serious
     - Not fixed. A smaller floor device in the ring held every rate on a copy, but doubles
       the gain in the lower half of the window and was not run through the loop.
     - ``bandhold`` bench, row band_hold, unmet and listed in ``signoff/pending``.
   * - D7
     - The trim law reads the gain between vc_ml and vc_mh, but a rate that lands near a
       window edge locks where the curve is flatter. At tt N = 7 locks at vc_mh with half
       the gain of N = 8 at the same trim, 2.09 MHz, and at ff with high passives N = 5
       gave 1.62 MHz.
     - moderate
     - The band search now counts the code above at vc_ml and keeps it where it reaches the
       target there, so the loop settles between vc_ml and vc_mid. The least bandwidth at the
       locked corners rose to 2.16 MHz (ss_hot, N = 7), tt N = 7 to 2.71 MHz, and
       ff_cold_rc_high N = 6 and 7 from 1.63 and 1.45 MHz to 3.64 and 3.34 MHz.
     - Rows loop_bandwidth and phase_margin (locked corners), ``tests/test_model_calibration.py``,
       the logic bench; the crossings are run outside CI.
   * - D8
     - The drift and bands decks write their few vectors themselves, but the runner also
       passed ``-r``, which saves every node, so a CI run wrote 15 GB of waveforms and its
       planted-fault stage then failed, most likely for want of disk (the CI log shows only
       the error).
     - serious
     - A deck that writes its own raw file runs without ``-r``.
     - ``tests/test_sim.py``.

Review of the calibrated loop with the drawn detector and pump
--------------------------------------------------------------

A later reading of the calibrated loop worked cases with the loop model and the committed
parameter files, and ran the sign-off of a clean clone. C1 to C5 and C11 came from that reading,
and C6 to C10 from a reading of the plan's section "Calibration that holds" that was written in
answer to it. The logic's cases (C2, C5 to C8, C10) and the monitor (C9) are covered by cases of the logic bench
(``tests/logic/cases.py``) run around the loop model (``doc/runs/2026-12-23-logic.md``) and by
the ``vmon`` bench (``doc/runs/2026-12-23-vmon.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The die warms or cools after calibration and the lock point moves along the flat top
       of its band's tuning curve. At tt, 700 MHz in band 11 trim 3 stored at -40 C gives
       1.40 MHz at 105 C; at ff, -40 C, 800 MHz in band 9 misses its rate at 105 C by 1.39%.
     - serious
     - Not fixed. A ring without a flat top, whose drift over temperature keeps one small
       sign at every corner, is needed. Two rounds of attempts are recorded in
       ``doc/runs/2026-12-22-band-hold.md``, ``doc/runs/2026-12-22-ring-linear.md`` and
       ``doc/runs/2026-12-22-ring-drift-second.md``; none met every row, so the ring is
       unchanged.
     - ``bandhold`` bench: rows band_hold, loop_bandwidth_drift and phase_margin_drift, each
       judged on every code stored at one temperature end and measured at the other
       (``doc/runs/2026-12-22-other-end.md``). All three are unmet and listed in
       ``signoff/pending``.
   * - C2
     - A band stored cold stops reaching its rate hot; slips set lol, a write reloads the same
       band, and lock, lol and cal_fail all stay low until reset.
     - serious
     - A write to a rate that lost lock by slips or by the acquisition timeout, that failed
       calibration, or that the drift monitor made stale searches that rate again and stores
       its new codes. Other writes reload.
     - Logic bench case band_lost_recovered (the 800 MHz band runs out while locked, one write
       searches again and locks), and the recovery case of the package testbench
       (doc/runs/2026-12-23-logic.md).
   * - C3
     - The model counted each window as if it began on an fdiv edge, while the logic's windows
       read one edge more or less with their phase, so the logic stores codes (tt 700 MHz band
       11 trim 3, ss_hot 800 MHz trim 2) on which no row was judged.
     - serious
     - ``calibration.outcomes`` enumerates every code that the logic can store when each
       count reads either way, and the logic bench checks its stored codes against it. The
       gain is counted beside the lock point over 512 cycles. The loop bench runs the stored
       code with the least pump current.
     - Rows loop_bandwidth, phase_margin and relock_time print one figure for each stored code
       (``blocks``), row calibration_outcomes counts stored codes with cal_fail set;
       ``tests/test_model_calibration.py``, ``tests/test_loop_codes.py``
       (``doc/runs/2026-12-22-outcomes.md``).
   * - C4
     - At ss, 1.71 V, -40 C the drawn pump's zero offset is 134.6 ps at trim 2 and the loop
       locked with 158 ps of static phase error, after a slow tail while vctrl stayed flat.
       The loop bench then stopped in its model comparison and printed nothing.
     - serious
     - Not fixed. The down steered node hands b a charge that grows with the trimmed current,
       so a trim floor cannot help (130 ps at every trim from 2 up), and no change of the
       switches, the down cascode, the dummy or the standby held both temperature ends. The
       slow tail is the loop's own closed-loop pole (about 0.3 us) settling to that offset.
       The loop bench prints its transistor figures ahead of the model comparison.
     - ``pump`` bench, row pump_zero_offset at the lowest storable trim, -40 C and 105 C,
       every corner: 211.6 ps at ss and -40 C, unmet and listed. ``make loop-ss-cold``,
       157.8 ps (``doc/runs/2026-12-22-pump-offset.md``, ``doc/runs/2026-12-22-loop-ss-cold.md``).
   * - C5
     - lock asserts 200 to 232 cycles after a write while the detector-input phase is still up
       to 109 ps from final at ss_hot.
     - serious
     - lock is flagged at the end of the eighth 32-cycle window after release when the last
       four were clean, 3.28 us after a write, and is low while cal_fail is set or the
       reference is stopped. The slowest modelled settling to 20 ps is 2.42 us (ss_hot) and
       2.24 us (ss, 1.71 V, -40 C).
     - Logic bench cases lock_settled at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C over every
       rate change; make startup fails on a flag before the phase is within 20 ps. The hot end
       of ff has no parameter file and is not judged.
   * - C6
     - lol armed at hold release sets beside a good lock when the first windows slip.
     - serious
     - Slips count towards lol only in lock and age out after 16 clean windows. An acquisition
       timeout of 32 windows after release sets lol and makes the rate stale.
     - Logic bench cases relock_slips and acquisition_timeout.
   * - C7
     - A drift of the die while at 500 MHz leaves the 800 MHz codes stale, and the next write
       to 800 MHz times out.
     - serious
     - A drift trip in lock sets the sticky drift output and marks all four rates stale.
     - Logic bench cases warmed_at_500 and drift_monitor, with the monitor modelled by its
       thresholds in the loop model.
   * - C8
     - A short reference pause inside a 256-cycle gain window moves the trim by up to five
       codes with no flag.
     - serious
     - Every count is taken as two contiguous halves and kept only when they agree within one
       edge, otherwise taken again; four disagreements fail the rate. The halves add up to the
       window, so the model's outcome list is unchanged.
     - Logic bench case pause_in_counts (10-cycle pauses in search, bracket and gain windows).
   * - C9
     - Monitor thresholds on vc_lo and vc_hi trip after the rows are lost, and an unsized
       comparator's offset moves the trip by 14 to 25 mV.
     - serious
     - pll_vmon compares vctrl with taps of its own res_high_po ladder, ratiometric like the
       bias ladder, through lvt and regular nfet pairs of 16 and 9 um2; its asserting trips lie
       14.8 to 22.0 mV inside vc_lo and vc_hi at every corner and both temperature ends, with 4
       mV of hysteresis switched in the ladder.
     - vmon bench, rows vmon_low_inside and vmon_high_inside (at least 11 mV), their mismatch
       rows over 20 samples (mean less three sigma 9.44 mV inside) and the crossings
       (doc/runs/2026-12-23-vmon.md). The model rows at the trip points are the bandhold
       bench's loop_bandwidth_to_trip, phase_margin_to_trip and vmon_no_trip, all three unmet on
       the present ring and listed in ``signoff/pending`` (doc/runs/2026-12-23-trip-rows.md).
   * - C10
     - A search runs the phases off rate for about 19 us, up to 1,009 MHz at ff.
     - serious
     - The datasheet's start-up section states the off-rate span of a search (704 to 1,009 MHz
       for 800 MHz at ff_cold), its outage, and that a write is made with the DRAM in
       self-refresh and the PHY's clock gated by lock.
     - doc/datasheet.md, section on the start-up sequence.
   * - C11
     - With 10 fF of wire on each ring node no band reaches 800 MHz at ss, so the range row
       will not survive drawing the ring.
     - serious
     - Not fixed. The committed ring keeps its 3 fF estimate and reaches 854 MHz at ss. The
       ring attempts with a floorplan estimate of 10 fF reached 1039 to 1064 MHz at ss at 2.7
       to 4 times the ring's widths and power, but missed band hold, bank drift or the gain
       shape.
     - ``bands`` row band_top on the schematic; listed in ``signoff/pending`` as the ring's
       speed margin.

The lesser cases of the same reading and of the plan's amendment, with what covers each (logic
bench cases of ``tests/logic/cases.py``, ``doc/runs/2026-12-23-logic.md``):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - lock asserts beside cal_fail
     - lock is held low while cal_fail is set
     - rate_out_of_reach
   * - the watchdog is blind during calibration
     - a stopped reference restarts the count in progress
     - pause_in_counts (a 2 us stop inside an 800 MHz gain count)
   * - an illegal state goes to BIAS without hold
     - illegal states return to bias settling with hold asserted
     - illegal_state
   * - slips never decay
     - a slip ages out after 16 clean windows
     - relock_slips
   * - cfg_we and cfg_rate have no synchroniser
     - the register is written from logic clocked by fref, and the flow's constraints hold that
       path's setup and hold; a writer clocked by the IP's own phases is excluded in the datasheet
     - synchronous_writer, ``flow/constraint.sdc``
   * - cal_fail shows the previous rate's bit for one cycle after a write
     - cal_fail follows the rate register
     - rate_out_of_reach
   * - at band_first = 15 ABOVE counts band 14 where the model counts nothing
     - no code above band 15 is counted, as in the model
     - highest_band
   * - lol must reach the PHY while fref is stopped
     - lock and lol take the fdiv watchdog through gates only
     - reference_stopped, reference_returns
   * - a failed rate should be searched at its next write
     - a failed rate is stale
     - rate_out_of_reach
   * - a watchdog lol should not make a rate stale
     - only slips in lock, the timeout and the monitor make a rate stale
     - reference_returns
   * - the drift flag must be masked from hold until lock and filtered
     - the monitor inputs are sampled only in lock and must hold for 16 samples
     - drift_monitor, and the harness's check in every case that drift stays low
   * - relock at the other temperature end sets the lock criterion
     - the criterion covers the settling at ss, 1.71 V, -40 C
     - lock_settled on ``tests/cases/params_ss_cold.toml``; the hot end of ff is not covered
   * - the divider and buffers must work at the fastest band at ff during searches
     - not yet
     - not covered
   * - pll_vmon was missing from the drawing order
     - not yet
     - not covered

Review of the oscillator budget and the read-strobe delay line
--------------------------------------------------------------

The plan gained two sections, the oscillator's budget over temperature and the read-strobe delay
line, and a reading of both worked cases with the parameter files, run records, netlists and the
kit's Liberty tables. Four more cases (E1 to E4) came from checks of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bandwidth window allows a loop-gain span of 2.4:1, and gain shape, temperature and
       trim rounding together take the loop outside it.
     - serious
     - One allocation: gain shape 1.15, temperature 8%, trim resolution 8%.
     - Not yet. The ring and the trim law that meet it are not built.
   * - T2
     - After 5% of drift the lock point sits past the monitor's trip, so the next write costs a
       search.
     - serious
     - Reach per side from the logic's rule to the monitor's earliest trip.
     - Row vmon_no_trip of the bandhold bench on the monitor's measured trips: 61.63 mV at tt
       and 157.42 mV at ss_hot, not measured at ff_cold, where 8 stored codes lose their rate at
       105 C; listed in ``signoff/pending`` (doc/runs/2026-12-23-trip-rows.md).
   * - T3
     - Equal or binary bank cells give steps that grow toward the top band; a larger fixed
       capacitance leaves 500 MHz out of reach at ff.
     - serious
     - Graded cells sized at ss and the passive crossings, and a worst-step row.
     - Not yet.
   * - T4
     - Moving the down dummy of the pump alone shifts both temperature ends the same way.
     - serious
     - Both dummies follow their own mirror inputs.
     - Not yet. Row pump_zero_offset is unmet and listed.
   * - T5
     - A ring that draws a shared reference carries that reference's flicker noise.
     - serious
     - The ring's own large-device reference with a flicker row.
     - Not yet.
   * - E1
     - The model's bandwidth and margin come from the continuous form, 5 to 8% above the exact
       sampled loop.
     - serious
     - Both rows from the sampled loop.
     - Not yet.
   * - E2
     - After the reference stops for 2 us and returns, lock stays low until a write.
     - serious
     - The codes in use are reloaded when the reference returns, lock follows the loop again and
       lol stays sticky.
     - Logic bench case reference_returns (``doc/runs/2026-12-23-logic.md``).
   * - E3
     - On a fresh clone ``make loop CORNER=tt`` stops at once, because the drawn detector and pump
       are drawn only by ``make test``.
     - serious
     - Every make target that simulates a drawn cell draws it first.
     - ``make loop CORNER=tt`` on a fresh clone, exit 0 in 14.1 minutes
       (``doc/runs/2026-12-23-fresh-clone-loop.md``).
   * - E4
     - The bias's start-up from a supply ramp is judged nowhere.
     - serious
     - A start-up row at every corner and both temperature ends.
     - Not yet.
   * - L1 to L5
     - The read-strobe delay line's shortest delay, release, front end, bench time and lock
       sequence.
     - serious
     - Fixed in the plan.
     - Not yet; the delay line is not built and every row of it stands in ``signoff/pending``.

Drawing of the ring and the phase buffers
-----------------------------------------

The ring and the phase buffers were drawn (``layout/pll_vco.tcl``, ``layout/pll_buf.tcl``) and every
bench that holds them now simulates their extraction. The cases below were found on the way, by the
project's own runs; their records are under ``doc/runs/`` and ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extracted ring runs at 0.618 to 0.642 of its bare schematic at every corner and both
       temperature ends (band 15 at vc_hi, 55.8 to 56.9 fF of wire on each node, 20 fF of it to the
       node's own bank plates).
     - serious
     - Ring devices twice as wide, a control device of 64 um, the bank 2.2 times larger and a compact
       floorplan with one wire length for every node.
     - Row top_band of ``signoff/vco.toml`` at -40 and 105 C (``doc/runs/2026-12-23-vco-layout.md``).
   * - D2
     - The drawn single-stage phase buffer (6.2/3 um) on each ring node took band 15 at vc_hi at ss,
       1.71 V, -40 C to 799.8 MHz, below the top band's 800 MHz, and the bands and drift benches
       stopped there.
     - serious
     - A three-stage taper whose 0.84/0.42 um first stage is the only load on the ring node:
       868.75 MHz there.
     - Row band_top of the bands bench at ss_hot, -40 C (``doc/runs/2026-12-23-buf-taper.md``,
       ``doc/failures/buf-ring-load.md``).
   * - D3
     - On the drawn ring the model's bandwidth over the codes the logic can store leaves the
       2 to 5 MHz window at every corner with K0 = 66 (down to 1.31 MHz at ss_hot): a stored code's
       lock point can lie outside the window in which its gain was counted, where the local gain
       differs from the counted secant by up to 1.85 times. A sweep of K0 from 60 to 96 found no value
       that holds all three corners, since ff_cold alone spans 2.95:1 against the window's 2.5:1.
     - serious
     - K0 = 90, which meets ss_hot and misses tt by 0.017 MHz and ff_cold at 7.13 MHz. The rest
       waits for the ring's gain shape and a gain count on the side where the loop settles (cases T1,
       T3 and C3).
     - Row loop_bandwidth, listed in ``signoff/pending`` (``doc/runs/2026-12-23-drawn-loop.md``).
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
     - A band chosen cold does not hold 800 MHz hot at tt: band 12 reaches 794.7 MHz at vc_hi
       at 105 C. Adjacent bands overlap by about 10% of the rate, and the ring slows by 5.6%
       from -40 to 105 C.
     - serious
     - Not fixed. A smaller floor device in the ring held every rate on a copy, but doubles
       the gain in the lower half of the window and was not run through the loop.
     - ``bandhold`` bench, row band_hold, unmet and listed in ``signoff/pending``.
   * - D7
     - The trim law reads the gain between vc_ml and vc_mh, but a rate that lands near a
       window edge locks where the curve is flatter. At tt N = 7 locks at vc_mh with half
       the gain of N = 8 at the same trim, 2.09 MHz, and at ff with high passives N = 5
       gave 1.62 MHz.
     - moderate
     - The band search now counts the code above at vc_ml and keeps it where it reaches the
       target there, so the loop settles between vc_ml and vc_mid. The least bandwidth at the
       locked corners rose to 2.16 MHz (ss_hot, N = 7), tt N = 7 to 2.71 MHz, and
       ff_cold_rc_high N = 6 and 7 from 1.63 and 1.45 MHz to 3.64 and 3.34 MHz.
     - Rows loop_bandwidth and phase_margin (locked corners), ``tests/test_model_calibration.py``,
       the logic bench; the crossings are run outside CI.
   * - D8
     - The drift and bands decks write their few vectors themselves, but the runner also
       passed ``-r``, which saves every node, so a CI run wrote 15 GB of waveforms and its
       planted-fault stage then failed, most likely for want of disk (the CI log shows only
       the error).
     - serious
     - A deck that writes its own raw file runs without ``-r``.
     - ``tests/test_sim.py``.

Review of the calibrated loop with the drawn detector and pump
--------------------------------------------------------------

A later reading of the calibrated loop worked cases with the loop model and the committed
parameter files, and ran the sign-off of a clean clone. C1 to C5 and C11 came from that reading,
and C6 to C10 from a reading of the plan's section "Calibration that holds" that was written in
answer to it. The logic's cases (C2, C5 to C8, C10) and the monitor (C9) are covered by cases of the logic bench
(``tests/logic/cases.py``) run around the loop model (``doc/runs/2026-12-23-logic.md``) and by
the ``vmon`` bench (``doc/runs/2026-12-23-vmon.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The die warms or cools after calibration and the lock point moves along the flat top
       of its band's tuning curve. At tt, 700 MHz in band 11 trim 3 stored at -40 C gives
       1.40 MHz at 105 C; at ff, -40 C, 800 MHz in band 9 misses its rate at 105 C by 1.39%.
     - serious
     - Not fixed. A ring without a flat top, whose drift over temperature keeps one small
       sign at every corner, is needed. Two rounds of attempts are recorded in
       ``doc/runs/2026-12-22-band-hold.md``, ``doc/runs/2026-12-22-ring-linear.md`` and
       ``doc/runs/2026-12-22-ring-drift-second.md``; none met every row, so the ring is
       unchanged.
     - ``bandhold`` bench: rows band_hold, loop_bandwidth_drift and phase_margin_drift, each
       judged on every code stored at one temperature end and measured at the other
       (``doc/runs/2026-12-22-other-end.md``). All three are unmet and listed in
       ``signoff/pending``.
   * - C2
     - A band stored cold stops reaching its rate hot; slips set lol, a write reloads the same
       band, and lock, lol and cal_fail all stay low until reset.
     - serious
     - A write to a rate that lost lock by slips or by the acquisition timeout, that failed
       calibration, or that the drift monitor made stale searches that rate again and stores
       its new codes. Other writes reload.
     - Logic bench case band_lost_recovered (the 800 MHz band runs out while locked, one write
       searches again and locks), and the recovery case of the package testbench
       (doc/runs/2026-12-23-logic.md).
   * - C3
     - The model counted each window as if it began on an fdiv edge, while the logic's windows
       read one edge more or less with their phase, so the logic stores codes (tt 700 MHz band
       11 trim 3, ss_hot 800 MHz trim 2) on which no row was judged.
     - serious
     - ``calibration.outcomes`` enumerates every code that the logic can store when each
       count reads either way, and the logic bench checks its stored codes against it. The
       gain is counted beside the lock point over 512 cycles. The loop bench runs the stored
       code with the least pump current.
     - Rows loop_bandwidth, phase_margin and relock_time print one figure for each stored code
       (``blocks``), row calibration_outcomes counts stored codes with cal_fail set;
       ``tests/test_model_calibration.py``, ``tests/test_loop_codes.py``
       (``doc/runs/2026-12-22-outcomes.md``).
   * - C4
     - At ss, 1.71 V, -40 C the drawn pump's zero offset is 134.6 ps at trim 2 and the loop
       locked with 158 ps of static phase error, after a slow tail while vctrl stayed flat.
       The loop bench then stopped in its model comparison and printed nothing.
     - serious
     - Not fixed. The down steered node hands b a charge that grows with the trimmed current,
       so a trim floor cannot help (130 ps at every trim from 2 up), and no change of the
       switches, the down cascode, the dummy or the standby held both temperature ends. The
       slow tail is the loop's own closed-loop pole (about 0.3 us) settling to that offset.
       The loop bench prints its transistor figures ahead of the model comparison.
     - ``pump`` bench, row pump_zero_offset at the lowest storable trim, -40 C and 105 C,
       every corner: 211.6 ps at ss and -40 C, unmet and listed. ``make loop-ss-cold``,
       157.8 ps (``doc/runs/2026-12-22-pump-offset.md``, ``doc/runs/2026-12-22-loop-ss-cold.md``).
   * - C5
     - lock asserts 200 to 232 cycles after a write while the detector-input phase is still up
       to 109 ps from final at ss_hot.
     - serious
     - lock is flagged at the end of the eighth 32-cycle window after release when the last
       four were clean, 3.28 us after a write, and is low while cal_fail is set or the
       reference is stopped. The slowest modelled settling to 20 ps is 2.42 us (ss_hot) and
       2.24 us (ss, 1.71 V, -40 C).
     - Logic bench cases lock_settled at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C over every
       rate change; make startup fails on a flag before the phase is within 20 ps. The hot end
       of ff has no parameter file and is not judged.
   * - C6
     - lol armed at hold release sets beside a good lock when the first windows slip.
     - serious
     - Slips count towards lol only in lock and age out after 16 clean windows. An acquisition
       timeout of 32 windows after release sets lol and makes the rate stale.
     - Logic bench cases relock_slips and acquisition_timeout.
   * - C7
     - A drift of the die while at 500 MHz leaves the 800 MHz codes stale, and the next write
       to 800 MHz times out.
     - serious
     - A drift trip in lock sets the sticky drift output and marks all four rates stale.
     - Logic bench cases warmed_at_500 and drift_monitor, with the monitor modelled by its
       thresholds in the loop model.
   * - C8
     - A short reference pause inside a 256-cycle gain window moves the trim by up to five
       codes with no flag.
     - serious
     - Every count is taken as two contiguous halves and kept only when they agree within one
       edge, otherwise taken again; four disagreements fail the rate. The halves add up to the
       window, so the model's outcome list is unchanged.
     - Logic bench case pause_in_counts (10-cycle pauses in search, bracket and gain windows).
   * - C9
     - Monitor thresholds on vc_lo and vc_hi trip after the rows are lost, and an unsized
       comparator's offset moves the trip by 14 to 25 mV.
     - serious
     - pll_vmon compares vctrl with taps of its own res_high_po ladder, ratiometric like the
       bias ladder, through lvt and regular nfet pairs of 16 and 9 um2; its asserting trips lie
       14.8 to 22.0 mV inside vc_lo and vc_hi at every corner and both temperature ends, with 4
       mV of hysteresis switched in the ladder.
     - vmon bench, rows vmon_low_inside and vmon_high_inside (at least 11 mV), their mismatch
       rows over 20 samples (mean less three sigma 9.44 mV inside) and the crossings
       (doc/runs/2026-12-23-vmon.md). The model rows at the trip points are the bandhold
       bench's loop_bandwidth_to_trip, phase_margin_to_trip and vmon_no_trip, all three unmet on
       the present ring and listed in ``signoff/pending`` (doc/runs/2026-12-23-trip-rows.md).
   * - C10
     - A search runs the phases off rate for about 19 us, up to 1,009 MHz at ff.
     - serious
     - The datasheet's start-up section states the off-rate span of a search (704 to 1,009 MHz
       for 800 MHz at ff_cold), its outage, and that a write is made with the DRAM in
       self-refresh and the PHY's clock gated by lock.
     - doc/datasheet.md, section on the start-up sequence.
   * - C11
     - With 10 fF of wire on each ring node no band reaches 800 MHz at ss, so the range row
       will not survive drawing the ring.
     - serious
     - Not fixed. The committed ring keeps its 3 fF estimate and reaches 854 MHz at ss. The
       ring attempts with a floorplan estimate of 10 fF reached 1039 to 1064 MHz at ss at 2.7
       to 4 times the ring's widths and power, but missed band hold, bank drift or the gain
       shape.
     - ``bands`` row band_top on the schematic; listed in ``signoff/pending`` as the ring's
       speed margin.

The lesser cases of the same reading and of the plan's amendment, with what covers each (logic
bench cases of ``tests/logic/cases.py``, ``doc/runs/2026-12-23-logic.md``):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - lock asserts beside cal_fail
     - lock is held low while cal_fail is set
     - rate_out_of_reach
   * - the watchdog is blind during calibration
     - a stopped reference restarts the count in progress
     - pause_in_counts (a 2 us stop inside an 800 MHz gain count)
   * - an illegal state goes to BIAS without hold
     - illegal states return to bias settling with hold asserted
     - illegal_state
   * - slips never decay
     - a slip ages out after 16 clean windows
     - relock_slips
   * - cfg_we and cfg_rate have no synchroniser
     - the register is written from logic clocked by fref, and the flow's constraints hold that
       path's setup and hold; a writer clocked by the IP's own phases is excluded in the datasheet
     - synchronous_writer, ``flow/constraint.sdc``
   * - cal_fail shows the previous rate's bit for one cycle after a write
     - cal_fail follows the rate register
     - rate_out_of_reach
   * - at band_first = 15 ABOVE counts band 14 where the model counts nothing
     - no code above band 15 is counted, as in the model
     - highest_band
   * - lol must reach the PHY while fref is stopped
     - lock and lol take the fdiv watchdog through gates only
     - reference_stopped, reference_returns
   * - a failed rate should be searched at its next write
     - a failed rate is stale
     - rate_out_of_reach
   * - a watchdog lol should not make a rate stale
     - only slips in lock, the timeout and the monitor make a rate stale
     - reference_returns
   * - the drift flag must be masked from hold until lock and filtered
     - the monitor inputs are sampled only in lock and must hold for 16 samples
     - drift_monitor, and the harness's check in every case that drift stays low
   * - relock at the other temperature end sets the lock criterion
     - the criterion covers the settling at ss, 1.71 V, -40 C
     - lock_settled on ``tests/cases/params_ss_cold.toml``; the hot end of ff is not covered
   * - the divider and buffers must work at the fastest band at ff during searches
     - not yet
     - not covered
   * - pll_vmon was missing from the drawing order
     - not yet
     - not covered

Review of the oscillator budget and the read-strobe delay line
--------------------------------------------------------------

The plan gained two sections, the oscillator's budget over temperature and the read-strobe delay
line, and a reading of both worked cases with the parameter files, run records, netlists and the
kit's Liberty tables. Four more cases (E1 to E4) came from checks of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bandwidth window allows a loop-gain span of 2.4:1, and gain shape, temperature and
       trim rounding together take the loop outside it.
     - serious
     - One allocation: gain shape 1.15, temperature 8%, trim resolution 8%.
     - Not yet. The ring and the trim law that meet it are not built.
   * - T2
     - After 5% of drift the lock point sits past the monitor's trip, so the next write costs a
       search.
     - serious
     - Reach per side from the logic's rule to the monitor's earliest trip.
     - Row vmon_no_trip of the bandhold bench on the monitor's measured trips: 61.63 mV at tt
       and 157.42 mV at ss_hot, not measured at ff_cold, where 8 stored codes lose their rate at
       105 C; listed in ``signoff/pending`` (doc/runs/2026-12-23-trip-rows.md).
   * - T3
     - Equal or binary bank cells give steps that grow toward the top band; a larger fixed
       capacitance leaves 500 MHz out of reach at ff.
     - serious
     - Graded cells sized at ss and the passive crossings, and a worst-step row.
     - Not yet.
   * - T4
     - Moving the down dummy of the pump alone shifts both temperature ends the same way.
     - serious
     - Both dummies follow their own mirror inputs.
     - Not yet. Row pump_zero_offset is unmet and listed.
   * - T5
     - A ring that draws a shared reference carries that reference's flicker noise.
     - serious
     - The ring's own large-device reference with a flicker row.
     - Not yet.
   * - E1
     - The model's bandwidth and margin come from the continuous form, 5 to 8% above the exact
       sampled loop.
     - serious
     - Both rows from the sampled loop.
     - Not yet.
   * - E2
     - After the reference stops for 2 us and returns, lock stays low until a write.
     - serious
     - The codes in use are reloaded when the reference returns, lock follows the loop again and
       lol stays sticky.
     - Logic bench case reference_returns (``doc/runs/2026-12-23-logic.md``).
   * - E3
     - On a fresh clone ``make loop CORNER=tt`` stops at once, because the drawn detector and pump
       are drawn only by ``make test``.
     - serious
     - Every make target that simulates a drawn cell draws it first.
     - ``make loop CORNER=tt`` on a fresh clone, exit 0 in 14.1 minutes
       (``doc/runs/2026-12-23-fresh-clone-loop.md``).
   * - E4
     - The bias's start-up from a supply ramp is judged nowhere.
     - serious
     - A start-up row at every corner and both temperature ends.
     - Not yet.
   * - L1 to L5
     - The read-strobe delay line's shortest delay, release, front end, bench time and lock
       sequence.
     - serious
     - Fixed in the plan.
     - Not yet; the delay line is not built and every row of it stands in ``signoff/pending``.

Drawing of the ring and the phase buffers
-----------------------------------------

The ring and the phase buffers were drawn (``layout/pll_vco.tcl``, ``layout/pll_buf.tcl``) and every
bench that holds them now simulates their extraction. The cases below were found on the way, by the
project's own runs; their records are under ``doc/runs/`` and ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extracted ring runs at 0.618 to 0.642 of its bare schematic at every corner and both
       temperature ends (band 15 at vc_hi, 55.8 to 56.9 fF of wire on each node, 20 fF of it to the
       node's own bank plates).
     - serious
     - Ring devices twice as wide, a control device of 64 um, the bank 2.2 times larger and a compact
       floorplan with one wire length for every node.
     - Row top_band of ``signoff/vco.toml`` at -40 and 105 C (``doc/runs/2026-12-23-vco-layout.md``).
   * - D2
     - The drawn single-stage phase buffer (6.2/3 um) on each ring node took band 15 at vc_hi at ss,
       1.71 V, -40 C to 799.8 MHz, below the top band's 800 MHz, and the bands and drift benches
       stopped there.
     - serious
     - A three-stage taper whose 0.84/0.42 um first stage is the only load on the ring node:
       868.75 MHz there.
     - Row band_top of the bands bench at ss_hot, -40 C (``doc/runs/2026-12-23-buf-taper.md``,
       ``doc/failures/buf-ring-load.md``).
   * - D3
     - On the drawn ring the model's bandwidth over the codes the logic can store leaves the
       2 to 5 MHz window at every corner with K0 = 66: a stored code's lock point lies on either side
       of its counted window, where the local gain differs from the counted secant by up to 1.7
       times. A sweep of K0 from 66 to 96 found no value that holds all three corners, since ff_cold
       alone spans 3.0:1 against the window's 2.5:1.
     - serious
     - Not yet. The ring's gain shape and graded bank steps of cases T1 and T3; K0 stays 66.
     - Row loop_bandwidth, listed in ``signoff/pending`` (``doc/runs/2026-12-23-drawn-loop.md``).
   * - D4
     - The phase buffer's rising and falling delays differ by 10.6, -8.6 and 24.1 ps (tt, ss_hot,
       ff_cold, extracted), because the inverters' switching points move in opposite directions at
       the two process ends.
     - moderate
     - Not yet. Fifteen stage sizes were tried on the schematic; none held 2 ps at every corner.
     - Row rise_fall_match of ``signoff/buf.toml``, listed in ``signoff/pending``.
   * - D5
     - Once the ring is drawn, a fault planted in its schematic no longer reaches the benches.
     - moderate
     - The band bank swap fault patches the layout script's size table and the schematic alike and
       rebuilds the layout.
     - Fault band_bank_swap of ``signoff/pll.toml``.
