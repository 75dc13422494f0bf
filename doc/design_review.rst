Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. Each finding below holds for the plan as written and was fixed there
before the first circuit. A second set of cases (S1 to S4) was read from the plan later and
checked against the design as it now stands. A third set (P1 to P7) was read from the netlists
and waveforms of the first closed loop on transistors, and four of them were measured with short
probes of those netlists. A fourth set (D1 to D8) came up while the detector and pump were drawn
and put back into the loop, and while the phases, band-hold and crossing benches were first run.
Later readings follow in their own sections: the calibrated loop with the drawn detector and pump
(C1 to C11), the oscillator budget and the read-strobe delay line (T1 to T5, E1 to E4, L1 to L5),
the drawing of the ring and the phase buffers, whose cases are numbered D1 to D8 again inside that
section, and the review made after that drawing (V1 to V5, W1 to W5).

The last column names the test or run that covers the case, or says plainly that none does yet.
A figure named as from the CI run of 16a609d is in its record, ``doc/runs/2026-12-24-ci-13.md``.
In that run the logic bench stopped at its 10-minute limit beside the other benches, so it gave no
figure. Its 33 cases passed when it ran alone on the same logic, parameter files and K0 = 84
(``doc/runs/2026-12-24-k0-wide-buffer.md``), and the logic bench cases named below rest on that run.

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
     - ``bands`` rows at both temperatures, on the extracted ring since it was drawn: the top
       band is slowest at ss, 1.71 V, -40 C (813.10 MHz in the CI run of 16a609d). The crossing
       runs (``make crossings``, ``doc/runs/2026-12-22-crossings.md``) were made on the schematic
       ring and not again on the drawn ring and buffers (item crossings of ``signoff/pending``).
   * - R4
     - Standby current through the output pair and up/down mismatch with a slow reset gave
       100 ps of static phase error by themselves.
     - serious
     - Net idle current at most 0.25% of Icp and mismatch times reset overlap at most 40 ps,
       over the pump window and both temperature ends.
     - Pump figures of the ``blocks`` bench (cp_idle_pct, cp_mismatch_pct, cp_window_pct),
       printed and not judged as rows, and the ``loop`` row static_phase_error, at most
       54.96 ps (ss_hot) in the CI run of 16a609d.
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
     - Built in ``pll_buf`` and ``pll_core``. In the two-stage buffer the tap inverter is driven
       from the first stage, one stage away from the ring node. The ``phases`` bench holds the
       real divider on ph0's tap and four whole mux4_1 cells on every phase, rows
       phase_spacing_corners and phase_spacing.
   * - R9
     - The spacing budget added mismatch terms linearly, 9 ps against an 8 ps row.
     - moderate
     - Root-sum-square of the 3-sigma terms, plus 1 ps systematic.
     - Row phase_spacing, 20 mismatch samples at tt (``phases`` bench): 2.539 to 6.516 ps in
       the CI run of 16a609d.
   * - R10
     - A 3.2 MHz crossover gives a closed-loop bandwidth of 5.45 MHz.
     - moderate
     - The figure is the closed-loop -3 dB frequency, the crossover sits near 2 MHz.
     - Filter sized for a 2 MHz crossover. The model's loop_bandwidth row is the closed-loop
       -3 dB frequency of the reference-to-output phase transfer, still from the continuous
       form with a sampling delay (case E1).
   * - R11
     - Whole mux4_1 cells as phase loads put about 1,130 devices in the loop deck.
     - moderate
     - The loop deck loads each phase with the mux's data-input transistors and the wire.
     - ``loop`` prints loop_devices, and its run time is recorded in each CI record: 52.2 to
       54.3 minutes a corner beside the other runs in the CI run of 16a609d (case V4).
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
     - Held only thinly on the schematic ring, with margins down to 1.1% of the rate at ff
       and 1.2% at tt (``doc/runs/2026-12-21-band-drift.md``), and no longer at ff on the
       drawn ring. The fine control and tracking of V3 are planned for it.
     - Row band_hold of the ``bandhold`` bench, on every code the logic can store: 2.27% at
       tt, 1.64% at ss_hot and -6.13% at ff_cold in the CI run of 16a609d, missed at ff_cold
       and listed in ``signoff/pending``.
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
       worst 0.0006% in the CI run of 73f3776 (``doc/runs/2026-12-23-ci-9.md``). Met on the
       drawn ring in the CI run of 16a609d, whose record gives no figure for it.
   * - P2
     - The down path's diode node c had no standby and idled in subthreshold. At ss_hot,
       trim 5, the down path delivered nothing for 6 cycles, and after an offset step from
       -620 ps to 0 the charge per cycle took 12 cycles to settle within 2%.
     - serious
     - The down current comes from cascoded, trimmed pfet legs steered into the nfet mirror
       input b, so each path passes one mirror that the standby keeps on. The up cascode
       follower runs at one unit with 12 um cascodes.
     - Pump figures in ``blocks``, row pump_settle (at most 3 cycles), met in the CI run of
       16a609d. Row static_phase_error at every corner.
   * - P3
     - The pulse bench gave a zero offset of -36 ps at ss_hot and -12 ps at tt where the
       loop sat at -110 and -43 ps. It used 100 ohm sources, no wire loads, vctrl held on a
       source and other trims.
     - serious
     - The pulse bench is built on the core's wiring with the real receiver, divider and tap,
       the wire loads, pll_lf on vctrl and the trims calibration chooses.
     - ``cp_zero_offset_ps`` in ``blocks`` against ``phase_offset_before_step_ps`` in
       ``loop``: within 0.7, 1.4 and 3.2 ps at tt, ss_hot and ff_cold in
       ``doc/runs/2026-12-22-ci-3.md``, before the ring and buffers were drawn. Not a row,
       because benches share no results.
   * - P4
     - The trim read the window secant of S-shaped tuning curves. From the closed-form loop,
       the local gains at 800 MHz gave 5.5 MHz at tt and 7.0 MHz with 49.6 degrees at
       ff_cold.
     - serious
     - Two more ladder taps, vc_ml and vc_mh at 0.42 and 0.52 of vdda, and the gain counted
       between them over 256 cycles, next to where the loop sits. K0 = 101, set from the
       model for 3.2 MHz at N = 8 and tt. The curves were not straightened, because
       degenerating the starving device costs range at ss_hot. The gain is now counted over
       512 cycles on the side of vc_mid where the band locks, with K0 = 84 (drawing, D3 and D7).
     - Rows loop_bandwidth and phase_margin at every rate and corner, from each rate's
       lock-point gain in the model: 2.47 to 4.55 MHz and at least 50.12 degrees in the CI
       run of 16a609d.
   * - P5
     - Presetting vctrl through pre_hi left it 181, 228 and 110 mV short of vc_hi after
       2.9 us at tt, ss and ff at -40 C, and 46 mV short at ss and 105 C.
     - serious
     - lvt preset gates on the zero node, so C1 no longer charges through R1, one device type
       for each tap level. The preset wait is 70 reference cycles.
     - ``preset`` bench, row preset_settle (at most 490 ns at every corner, -40 C and
       105 C), worst 430 ns at ss, 105 C in the CI run of 73f3776. Off leakage 0.14 nA at ff,
       105 C. Met in the CI run of 16a609d, whose record gives no figure for it.
   * - P6
     - The loop at ss_hot was judged unsettled, and the lock test passes a loop that
       drifts 1.2 ps in 20 cycles.
     - moderate
     - The loop bench prints ``settled_before_step`` and the offset drift before the step and
       at the end, judges the static phase error on both windows, and the model's step
       response refuses an unsettled start. The reference step is at 2.4 us (drawing, D8).
     - ``loop`` bench figures. The loop settled before the reference step at every corner in
       the CI run of 16a609d.
   * - P7
     - The divider's load on tap 0 alone skewed the phases, 1.3, 3.2 and 0.6 ps of
       systematic spacing error at tt, ss_hot and ff_cold.
     - moderate
     - A tap stage in every buffer, so every ring node carries the same load and the divider
       sits one stage further from the ring.
     - ``phases`` bench with the real divider and mux cells, row phase_spacing_corners:
       2.376, 3.356 and 1.347 ps in the CI run of 16a609d. That error now comes from the drawn
       ring's wiring, not from the divider's load (``doc/runs/2026-12-24-buf-match.md``, case
       V1).
   * - D1
     - The drawn detector's reset overlap was 301, 388 and 240 ps at tt, ss_hot and ff_cold,
       36 to 39% longer than the schematic's, from 2 to 6 fF of wire on each node of the
       reset loop, and 3% inside the 400 ps that the pump's mismatch allows.
     - moderate
     - The output inverters' nfets and the b-node pull-ups widened, both flip-flops alike.
       Drawn overlap 245, 310 and 197 ps.
     - Row reset_overlap of ``signoff/pfd.toml`` (100 to 400 ps, extracted, every corner),
       passed in the CI run of 16a609d.
   * - D2
     - The up legs drawn as single wide nfets read 5% more current a micron in the kit's
       model than four 4 um units, so the schematic hid a 5% up and down mismatch that the
       drawn repeated units showed.
     - moderate
     - Up legs repeated as 4 um units in the schematic too, like the down legs.
     - Row current_mismatch of ``signoff/cp.toml`` (at most 8%, extracted): 5.35, 5.02
       and 5.67% (``doc/runs/2026-12-22-ci-7.md``); passed in the CI run of 16a609d.
   * - D3
     - The drawn pump's pulse gain was 1.26, 1.41 and 1.22, against about 1 on the
       schematic, because the steered nodes carry 14 to 30 fF of wire. With K0 = 101 the
       model gave up to 5.59 MHz, and five rate and corner pairs missed the 5 MHz limit.
     - serious
     - K0 set again from the model on the drawn parameter files, 76, in the model and the
       logic. The pulse gain itself was not brought back to 1. K0 has since followed the
       drawn ring and buffers (drawing, D3).
     - Rows loop_bandwidth and phase_margin at every rate and corner.
   * - D4
     - The loop bench built its model with a pulse gain of 1, so with the drawn pump the
       model agreement fell to 18.3 and 18.5% at ss_hot and ff_cold against the 20% limit.
     - moderate
     - The loop bench measures the pulse transfer at its own trim, beside the loop run, and
       gives it to the model.
     - Row model_agreement at every corner: 7.68, 4.65 and 4.55% in the CI run of 16a609d.
   * - D5
     - With fixed-seed mismatch the phase spacing reached 9.73 ps at tt (4 of 20 samples over
       8 ps), mostly from the buffer's 1.5 um output nfet on falling edges.
     - serious
     - The buffer's output nfet as wide as its pfet, 3 um. The ring runs about 3% slower. The
       buffer is now two stages (drawing, D6).
     - ``phases`` bench, rows phase_spacing (20 samples at tt) and phase_spacing_corners.
   * - D6
     - A band chosen cold does not hold 800 MHz hot at tt: band 12 reaches 794.7 MHz at vc_hi
       at 105 C. Adjacent bands overlap by about 10% of the rate, and the ring slows by 5.6%
       from -40 to 105 C.
     - serious
     - Not fixed. A smaller floor device in the ring held every rate on a copy, but doubles
       the gain in the lower half of the window and was not run through the loop. The fine
       control and tracking of V3 are planned for it.
     - ``bandhold`` bench, row band_hold: met at tt (2.27%) and ss_hot (1.64%), missed at
       ff_cold (-6.13%) in the CI run of 16a609d, and listed in ``signoff/pending``.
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
       unchanged. The plan now keeps the ring's drift and adds a fine control with tracking
       in lock (V3).
     - ``bandhold`` bench: rows band_hold, loop_bandwidth_drift and phase_margin_drift, each
       judged on every code stored at one temperature end and measured at the other
       (``doc/runs/2026-12-22-other-end.md``). All three failed in the CI run of 16a609d
       (band_hold at ff_cold, -6.13%) and are listed in ``signoff/pending``.
   * - C2
     - A band stored cold stops reaching its rate hot; slips set lol, a write reloads the same
       band, and lock, lol and cal_fail all stay low until reset.
     - serious
     - A write to a rate that lost lock by slips or by the acquisition timeout, that failed
       calibration, or that the drift monitor made stale searches that rate again and stores
       its new codes. Other writes reload.
     - Logic bench case ``band_lost_recovered`` (the 800 MHz band runs out while locked, one
       write searches again and locks), and the recovery case of the package testbench
       (``doc/runs/2026-12-23-logic.md``).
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
       (``doc/runs/2026-12-22-outcomes.md``). All four were met in the CI run of 16a609d.
   * - C4
     - At ss, 1.71 V, -40 C the drawn pump's zero offset is 134.6 ps at trim 2 and the loop
       locked with 158 ps of static phase error, after a slow tail while vctrl stayed flat.
       The loop bench then stopped in its model comparison and printed nothing.
     - serious
     - Not fixed. The down steered node hands b a charge that grows with the trimmed current,
       so a trim floor cannot help (130 ps at every trim from 2 up), and no change of the
       switches, the down cascode, the dummy or the standby held both temperature ends. The
       slow tail is the loop's own closed-loop pole (about 0.3 us) settling to that offset.
       The loop bench prints its transistor figures ahead of the model comparison. The plan's
       fix is T4.
     - ``pump`` bench, row pump_zero_offset at the lowest storable trim, -40 C and 105 C,
       every corner: 181.51 ps at ss, 1.71 V, -40 C in the CI run of 16a609d, missed and
       listed. ``make loop-ss-cold``, 157.8 ps on the schematic ring
       (``doc/runs/2026-12-22-pump-offset.md``, ``doc/runs/2026-12-22-loop-ss-cold.md``).
   * - C5
     - lock asserts 200 to 232 cycles after a write while the detector-input phase is still up
       to 109 ps from final at ss_hot.
     - serious
     - lock is flagged at the end of the eighth 32-cycle window after release when the last
       four were clean, 3.28 us after a write, and is low while cal_fail is set or the
       reference is stopped. The slowest modelled settling to 20 ps is 2.42 us (ss_hot) and
       2.24 us (ss, 1.71 V, -40 C). K0 = 84 keeps trim 3 at ss, 1.71 V, -40 C for 800 MHz,
       where K0 = 76 stored trim 2 and the flag rose 10 to 30 ns early
       (``doc/failures/lock-flag-ss-cold-k0.md``).
     - Logic bench cases ``lock_settled`` at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C over
       every rate change; ``make startup`` fails on a flag before the phase is within 20 ps.
       The hot end of ff has no parameter file and is not judged.
   * - C6
     - lol armed at hold release sets beside a good lock when the first windows slip.
     - serious
     - Slips count towards lol only in lock and age out after 16 clean windows. An acquisition
       timeout of 32 windows after release sets lol and makes the rate stale.
     - Logic bench cases ``relock_slips`` and ``acquisition_timeout``.
   * - C7
     - A drift of the die while at 500 MHz leaves the 800 MHz codes stale, and the next write
       to 800 MHz times out.
     - serious
     - A drift trip in lock sets the sticky drift output and marks all four rates stale.
     - Logic bench cases ``warmed_at_500`` and ``drift_monitor``, with the monitor modelled by
       its thresholds in the loop model.
   * - C8
     - A short reference pause inside a 256-cycle gain window moves the trim by up to five
       codes with no flag.
     - serious
     - Every count is taken as two contiguous halves and kept only when they agree within one
       edge, otherwise taken again; four disagreements fail the rate. The halves add up to the
       window, so the model's outcome list is unchanged.
     - Logic bench case ``pause_in_counts`` (10-cycle pauses in search, bracket and gain
       windows).
   * - C9
     - Monitor thresholds on vc_lo and vc_hi trip after the rows are lost, and an unsized
       comparator's offset moves the trip by 14 to 25 mV.
     - serious
     - pll_vmon compares vctrl with taps of its own res_high_po ladder, ratiometric like the
       bias ladder, through lvt and regular nfet pairs of 16 and 9 um2; its asserting trips lie
       14.8 to 22.0 mV inside vc_lo and vc_hi at every corner and both temperature ends, with 4
       mV of hysteresis switched in the ladder.
     - ``vmon`` bench, rows vmon_low_inside and vmon_high_inside (at least 11 mV), their
       mismatch rows over 20 samples (mean less three sigma 9.44 mV inside) and the crossings
       (``doc/runs/2026-12-23-vmon.md``), all met in the CI run of 16a609d. The model rows at
       the trip points are the bandhold bench's loop_bandwidth_to_trip, phase_margin_to_trip
       and vmon_no_trip, which failed in that run and are listed in ``signoff/pending``
       (``doc/runs/2026-12-23-trip-rows.md``).
   * - C10
     - A search runs the phases off rate for about 19 us, up to 1,009 MHz at ff.
     - serious
     - The datasheet's start-up section states the off-rate span of a search (704 to 1,009 MHz
       for 800 MHz at ff_cold), its outage, and that a write is made with the DRAM in
       self-refresh and the PHY's clock gated by lock.
     - ``doc/datasheet.md``, section "Start-up sequence".
   * - C11
     - With 10 fF of wire on each ring node no band reaches 800 MHz at ss, so the range row
       will not survive drawing the ring.
     - serious
     - The ring was drawn with devices twice as wide and a larger bank for its 55.8 to 56.9 fF
       of node wire (drawing, D1), and the phase buffer's first stage is the only load on each
       node. The top band keeps 1.6% above 800 MHz at ss, 1.71 V, -40 C, against the 15% asked
       before the ring was drawn.
     - ``bands`` row band_top on the extracted ring and buffers, 813.10 MHz at ss, 1.71 V,
       -40 C in the CI run of 16a609d, and row top_band of ``signoff/vco.toml``. The margin is
       listed in ``signoff/pending`` as ring_speed_margin.

The lesser cases of the same reading and of the plan's amendment, with what covers each (logic
bench cases of ``tests/logic/cases.py``, ``doc/runs/2026-12-23-logic.md``):

.. list-table::
   :header-rows: 1
   :widths: 34 8 29 29

   * - Case
     - Severity
     - Fix
     - Covered by
   * - lock asserts beside cal_fail
     - lesser
     - lock is held low while cal_fail is set
     - ``rate_out_of_reach``
   * - the watchdog is blind during calibration
     - lesser
     - a stopped reference restarts the count in progress
     - ``pause_in_counts`` (a 2 us stop inside an 800 MHz gain count)
   * - an illegal state goes to BIAS without hold
     - lesser
     - illegal states return to bias settling with hold asserted
     - ``illegal_state``
   * - slips never decay
     - lesser
     - a slip ages out after 16 clean windows
     - ``relock_slips``
   * - cfg_we and cfg_rate have no synchroniser
     - lesser
     - the register is written from logic clocked by fref, and the flow's constraints hold that
       path's setup and hold; a writer clocked by the IP's own phases is excluded in the datasheet
     - ``synchronous_writer``, ``flow/constraint.sdc``
   * - cal_fail shows the previous rate's bit for one cycle after a write
     - lesser
     - cal_fail follows the rate register
     - ``rate_out_of_reach``
   * - at band_first = 15 ABOVE counts band 14 where the model counts nothing
     - lesser
     - no code above band 15 is counted, as in the model
     - ``highest_band``
   * - lol must reach the PHY while fref is stopped
     - lesser
     - lock and lol take the fdiv watchdog through gates only
     - ``reference_stopped``, ``reference_returns``
   * - a failed rate should be searched at its next write
     - lesser
     - a failed rate is stale
     - ``rate_out_of_reach``
   * - a watchdog lol should not make a rate stale
     - lesser
     - only slips in lock, the timeout and the monitor make a rate stale
     - ``reference_returns``
   * - the drift flag must be masked from hold until lock and filtered
     - lesser
     - the monitor inputs are sampled only in lock and must hold for 16 samples
     - ``drift_monitor``, and the harness's check in every case that drift stays low
   * - relock at the other temperature end sets the lock criterion
     - lesser
     - the criterion covers the settling at ss, 1.71 V, -40 C
     - ``lock_settled`` on ``tests/cases/params_ss_cold.toml``; the hot end of ff is not
       covered
   * - the divider and buffers must work at the fastest band at ff during searches
     - lesser
     - none yet; the blocks bench prints the divider's fastest clock (div_fmax_mhz, 3800 MHz
       at ff_cold in ``doc/runs/2026-12-23-speed-blocks.md``) without a row
     - not yet: a row of the ``blocks`` bench on div_fmax_mhz against band 15 at vc_hi at ff,
       -40 C
   * - pll_vmon was missing from the drawing order
     - lesser
     - none yet; pll_vmon is still a schematic
     - not yet: the drawn pll_vmon with a configuration of its own (kind analog) and one row on
       it

Review of the oscillator budget and the read-strobe delay line
--------------------------------------------------------------

The plan gained two sections, the oscillator's budget over temperature and the read-strobe delay
line, and a reading of both worked cases with the parameter files, run records, netlists and the
kit's Liberty tables. Four more cases (E1 to E4) came from checks of the landed design. The
oscillator section has since been replaced by the fine control and tracking of V3, which keeps
the band-step and loop-gain budgets and withdraws the ring's own reference.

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
     - One allocation: gain shape 1.15, temperature 8%, trim resolution 8%. In the plan; the
       ring and the trim law that meet it are not built.
     - Not yet: rows loop_bandwidth_drift and phase_margin_drift of the ``bandhold`` bench over
       every stored code at both temperature ends, which failed in the CI run of 16a609d and
       are listed in ``signoff/pending``, and the gain_temperature row of the plan.
   * - T2
     - After 5% of drift the lock point sits past the monitor's trip, so the next write costs a
       search.
     - serious
     - Reach per side from the logic's rule to the monitor's earliest trip.
     - Row vmon_no_trip of the ``bandhold`` bench on the monitor's measured trips
       (``doc/runs/2026-12-23-trip-rows.md``). It failed in the CI run of 16a609d, where it was
       not measured at ff_cold because codes stored at -40 C lose their rate at 105 C, and is
       listed in ``signoff/pending``.
   * - T3
     - Equal or binary bank cells give steps that grow toward the top band; a larger fixed
       capacitance leaves 500 MHz out of reach at ff.
     - serious
     - Graded cells sized at ss and the passive crossings, and a worst-step row. In the plan;
       the bank is still binary.
     - Not yet: a worst-step row of the ``bands`` bench at every corner.
   * - T4
     - Moving the down dummy of the pump alone shifts both temperature ends the same way.
     - serious
     - Both dummies follow their own mirror inputs. In the plan; not built.
     - Not yet: zero-offset rows of the ``pump`` bench at trims 0 and 15 at ss, 1.71 V, -40 C
       and ff, 1.89 V, 105 C. Row pump_zero_offset is missed (181.51 ps at ss, 1.71 V, -40 C
       in the CI run of 16a609d) and listed.
   * - T5
     - A ring that draws a shared reference carries that reference's flicker noise.
     - serious
     - None needed on the present ring, which is starved from vctrl alone and draws no
       reference (``pll_vco`` has no bias port). The plan withdrew the ring's own reference.
       The bias wait is still 200 cycles and is not set from a measured settling.
     - The ring's noise is in the estimate of row jitter (``blocks``), 2.629 to 3.058 ps in
       the CI run of 16a609d. Not yet for the bias wait: the bias start-up row of E4.
   * - E1
     - The model's bandwidth and margin come from the continuous form, 5 to 8% above the exact
       sampled loop.
     - serious
     - Both rows from the sampled loop. Not done: ``model/analysis.py`` still uses the
       continuous form with the sampling and pump delays.
     - Not yet: rows loop_bandwidth and phase_margin of the ``blocks`` bench from the sampled
       loop, with a known-answer test in ``tests/test_model_analysis.py``.
   * - E2
     - After the reference stops for 2 us and returns, lock stays low until a write.
     - serious
     - The codes in use are reloaded when the reference returns, lock follows the loop again and
       lol stays sticky.
     - Logic bench case ``reference_returns`` (``doc/runs/2026-12-23-logic.md``).
   * - E3
     - On a fresh clone ``make loop CORNER=tt`` stops at once, because the drawn detector and pump
       are drawn only by ``make test``.
     - serious
     - Every make target that simulates a drawn cell draws it first.
     - ``make loop CORNER=tt`` on a fresh clone, exit 0 in 14.1 minutes
       (``doc/runs/2026-12-23-fresh-clone-loop.md``), before the ring and buffer were drawn.
       The Makefile's simulation targets draw every script under ``layout/``.
   * - E4
     - The bias's start-up from a supply ramp is judged nowhere.
     - serious
     - A start-up row at every corner and both temperature ends. Not built;
       ``bench/dev/bias_startup.sp`` ramps the supply at one corner and is not signed off.
     - Not yet: a bias start-up row (10 us and 1 ms supply ramps, unit current within 5% by the
       end of the bias wait) at every corner and both temperature ends.
   * - L1
     - Eight cells in T/2 at 800 MHz need 78 ps a cell at ss, 1.71 V, faster than the ring's
       stage or a bare kit inverter with two gate loads, so the master never locks.
     - serious
     - Four cells of T/8 and a sixteen-leg interpolator, and a row on the shortest delay. In
       the plan; the delay line is not built.
     - Not yet: row dll_min_delay of the ``strobe`` bench, listed in ``signoff/pending``.
   * - L2
     - A detector released between D_min and T/2 of a period pairs each reference edge with the
       next line edge and holds the master at its fast end.
     - serious
     - Release through a flip-flop clocked by the tap6 copy, a timeout that presets again. In
       the plan; not built.
     - Not yet: ``strobe`` bench row dll_lock and a logic bench case released at swept phases.
   * - L3
     - tap2 and tap6 carry unequal loads, so the master locks with longer cells than a slave's
       and a slave spans 51 LSB against 63.
     - serious
     - Both taps through copies of the lane receiver, a dummy first-cell input on the tap6
       copy, a budget line for the front end. In the plan; not built.
     - Not yet: row strobe_span of the ``strobe`` bench, listed in ``signoff/pending``.
   * - L4
     - A deck with the ring, buffers, master and two full lanes takes 31 to 47 minutes a run,
       2.2 to 3.1 hours for its 32 runs on 8 cores.
     - serious
     - Taps from two buffers through 50 ohm, one lane with reduced loads, vdl preset by secant
       runs, mismatch on a slave-only deck, settling in the model. In the plan; not built.
     - Not yet: the ``strobe`` bench's run times in the CI record.
   * - L5
     - dll_lock fell only on a rate write, so it stays high while a stopped reference lets the
       lanes drift tens of LSB.
     - serious
     - dll_lock is the master's lock and the PLL's; any fall of the PLL's lock presets the
       master and runs it again. In the plan; not built.
     - Not yet: a logic bench case with the reference stopped and the master locked.

The lesser cases of the same reading:

.. list-table::
   :header-rows: 1
   :widths: 34 8 29 29

   * - Case
     - Severity
     - Fix
     - Covered by
   * - the first reach figures were taken from vc_mid, not from the lock point
     - lesser
     - reach taken per side from the lock point, in the plan
     - not yet: row fine_reach of the plan
   * - drift must be taken at each window edge, since a candidate that drifted 2 to 6% at
       vc_mid drifted 10 to 25% at vc_lo
     - lesser
     - the plan's reach budget takes the drift at each window edge
     - not yet: a drift figure at each window edge in the ``bands`` bench, which today prints
       every band at vc_lo and vc_hi at -40 and 105 C without one
   * - the V-to-I's limit at ss cold is its control pair's tail, not the starving devices
     - lesser
     - none needed: the plan withdrew the V-to-I ring, and the present ring has none
     - none needed
   * - the interpolator's legs need edges near 1.5 tap spacings
     - lesser
     - a rate load on the legs, in the plan; not built
     - not yet: row strobe_dnl of the ``strobe`` bench
   * - both-edge capture needs a complementary output, and rise against fall is measured at the
       capture pins
     - lesser
     - dqs_d and dqs_db from pll_dlmix, in the plan; not built
     - not yet: row strobe_rise_fall of the ``strobe`` bench
   * - rows at every rate need all four rates simulated
     - lesser
     - the ``strobe`` bench runs every rate, in the plan; not built
     - not yet: the ``strobe`` bench rows at every rate
   * - the code sweep must change codes between strobe bursts, as the datasheet will require
     - lesser
     - codes change only while the strobe is idle, in the plan; not built
     - not yet: the ``strobe`` bench's code sweep and row strobe_first_edge

Drawing of the ring and the phase buffers
-----------------------------------------

The ring and the phase buffers were drawn (``layout/pll_vco.tcl``, ``layout/pll_buf.tcl``) and every
bench that holds them now simulates their extraction. The cases below were found on the way, by the
project's own runs; their records are under ``doc/runs/`` and ``doc/failures/``. They are numbered
D1 to D8 inside this section.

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
       floorplan with one wire length for every node. A folded floorplan with less wire is V1.
     - Row top_band of ``signoff/vco.toml`` at -40 and 105 C (``doc/runs/2026-12-23-vco-layout.md``),
       passed in the CI run of 16a609d.
   * - D2
     - The drawn single-stage phase buffer (6.2/3 um) on each ring node took band 15 at vc_hi at ss,
       1.71 V, -40 C to 799.8 MHz, below the top band's 800 MHz, and the bands and drift benches
       stopped there.
     - serious
     - A three-stage taper whose 0.84/0.42 um first stage is the only load on the ring node:
       868.75 MHz there. The taper was then replaced by the two-stage buffer of D6.
     - Row band_top of the ``bands`` bench at ss_hot, -40 C (``doc/runs/2026-12-23-buf-taper.md``,
       ``doc/failures/buf-ring-load.md``): 813.10 MHz with the two-stage buffer in the CI run of
       16a609d.
   * - D3
     - On the drawn ring the model's bandwidth over the codes the logic can store leaves the
       2 to 5 MHz window at every corner with K0 = 66 (down to 1.31 MHz at ss_hot): a stored code's
       lock point can lie outside the window in which its gain was counted, where the local gain
       differs from the counted secant by up to 1.85 times. A sweep of K0 from 60 to 96 found no value
       that holds all three corners, since ff_cold alone spans 2.95:1 against the window's 2.5:1.
     - serious
     - The gain counted on the side of vc_mid where the chosen band locks (D7), and K0 = 84 from
       the model on the two-stage buffer's parameter files
       (``doc/runs/2026-12-24-k0-wide-buffer.md``). At ss, 1.71 V, -40 C no K0 holds the window
       (1.77 to 5.35 MHz, 47.3 degrees at K0 = 84).
     - Row loop_bandwidth at every corner: 3.04 to 4.34, 2.80 to 4.53 and 2.47 to 4.55 MHz in
       the CI run of 16a609d. The crossing ss, 1.71 V, -40 C is listed in ``signoff/pending``
       (item crossings).
   * - D4
     - The phase buffer's rising and falling delays differ by 10.6, -8.6 and 24.1 ps (tt, ss_hot,
       ff_cold, extracted), because the inverters' switching points move in opposite directions at
       the two process ends.
     - moderate
     - Two stages, so that each edge passes one device of each kind, with hvt output pfets: -1.42,
       1.46 and -1.40 ps on the drawn 5.6/3 um cell (``doc/runs/2026-12-24-buf-match.md``,
       ``doc/failures/buf-rise-fall-corners.md``).
     - Row rise_fall_match of ``signoff/buf.toml`` (at most 2 ps, extracted), passed in the CI
       run of 16a609d.
   * - D5
     - Once the ring is drawn, a fault planted in its schematic no longer reaches the benches.
     - moderate
     - The band bank swap fault patches the layout script's size table and the schematic alike and
       rebuilds the layout.
     - Fault band_bank_swap of ``signoff/pll.toml``, caught in the CI run of 16a609d.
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
     - Row phase_spacing (``doc/failures/buf-taper-spacing.md``), 2.539 to 6.516 ps in the CI run
       of 16a609d, and band_top, whose margin is listed as ring_speed_margin in
       ``signoff/pending``.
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
     - Row model_agreement at every corner (4.55% at ff_cold in the CI run of 16a609d), and a
       model test with a zero offset of either sign (``doc/failures/model-lagging-divider.md``).

Review after the ring and phase buffers were drawn
--------------------------------------------------

The drawn ring and two-stage phase buffers, the drift monitor, the logic that recovers and a CI run
of a clean clone were read as a design review, with three short schematic decks. The
plan was then changed: the section on the oscillator over temperature became a fine control with
tracking, the logic's search rule changed with it, and the loop bench's budget was set. The first
form of the fine control and tracking was read again by one more reviewer (W1 to W5).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ring's eight node tracks run the whole row to pins at its right edge and every stub
       crosses the bundle, so each node carries 55.8 to 56.9 fF of wire. The devices were
       doubled for it (loop power 3.67 to 7.29 mW at tt), the top band at ss, 1.71 V, -40 C
       keeps 1.6%, and the phases carry 2.4 to 3.4 ps of systematic spacing error, which forced
       the larger first buffer stage.
     - serious
     - A folded placement, each node's wire at most 25 fF and equal within 5%, buffers at their
       own columns, the ring sized again for power, and systematic spacing at most 1 ps on the
       extracted cell. In the plan. A folded layout of the unchanged ring gave 23.02 to 23.62 fF
       on each node (2.53% apart), 918.53 MHz in band 15 at vc_hi at ss, 1.71 V, -40 C and 1.135 ps
       of systematic spacing at tt, but lost band_hold at ss (-0.41%), so it is not on the main
       line until the fine control is in the ring (``doc/runs/2026-12-25-folded-ring.md``,
       ``doc/failures/vco-folded-band-hold-ss.md``).
     - Not yet on the main line: rows node_wire and node_wire_spread of a ``wire`` bench come
       with the folded layout. Row phase_spacing_corners holds 8 ps today (3.356 ps at ss_hot in
       the CI run of 16a609d).
   * - V2
     - A reference that stops at a stale rate searches without a write: the logic's HOLD state
       applies the write's rule to a return from the watchdog, which gives about 21 us of
       search with the phases swept over 704 to 1,009 MHz at ff.
     - serious
     - A search starts only on a write; a watchdog return reloads the stored codes of the rate
       in use under hold, even when it is stale, and a stop seen as a slip marks no rate stale.
     - Logic bench cases reference_returns_stale (lock 3.36 us after the reference returns at
       tt, ss_hot and ff_cold, then the write searches) and reference_returns_after_slip
       (``doc/runs/2026-12-24-logic-v2.md``).
   * - V3
     - Codes stored at one temperature end do not hold at the other. At ff, 600 MHz in band 5
       stored cold misses its rate at 105 C by 6.13%; stored hot, band 7 gives 7.98 to 10.04 MHz
       and 40 to 47 degrees cold. More than twenty recorded rings gave a small drift or a
       straight curve at the needed speed, never both.
     - serious
     - A fine control on the ring, a fine search at calibration, and tracking in lock that keeps
       vctrl inside a window where the curves are straight; drift means that the tracked range
       ran out. In the plan (W1 to W5 amend it); not built.
     - Not yet: rows band_hold, bank_drift and the to-trip rows with the tracked codes, rows
       fine_step and fine_reach of the plan, a tracking transient row, and a logic bench case on
       a temperature ramp. band_hold and the to-trip rows failed in the CI run of 16a609d and
       are listed in ``signoff/pending``.
   * - V4
     - The loop bench takes 52.2 to 54.3 minutes a corner in CI (the CI run of 16a609d) against
       its own limit of 60 and the plan's 25, so a slower machine times it out and CI fails.
     - serious
     - Start from the model's settled state at the stored codes with a phase error of a few
       hundred ps, under 30 minutes a corner in CI with its limit at least 1.5 times that, or
       else the specification's two-run form. The bench starts at the secant's lock point with
       the zero node that the model gives for a 300 ps phase error with no slow tail, and runs
       1.85 us of closed loop in place of 3.6 us.
     - 15.0 to 16.4 minutes a corner beside other runs, static phase error and spur at ff_cold
       within 0.17 ps and 0.03 dB of the long run (``doc/runs/2026-12-24-loop-quiet-start.md``);
       16.8 to 21.2 minutes a corner in the CI run of a88ed05 with six sign-off runs at a time,
       against a limit of 60 (``doc/runs/2026-12-24-ci-16.md``), and 14.1 to 16.0 in the CI run
       of 2e7cd62 (``doc/runs/2026-12-24-ci-17.md``). That whole CI run took 53.9 minutes, over
       the 45 asked, near the 53 minutes of eight busy cores that the benches' processor time
       gives (``doc/runs/2026-12-24-bench-cpu.md``), and stays listed as ``ci_time``.
   * - V5
     - This table lost C1 to C11 and everything after D8, about 700 lines, and the README lost
       its table of the project's own rows with each row's least margin, in one commit whose
       message names only a CI record (e2b05dc).
     - serious
     - Both restored from the last commit that held them (4354c27), with the cases since and
       each cover brought to the CI run of 16a609d.
     - This table, and the README's section "Results" with its table of the project's own rows.

The lesser cases of the same review:

.. list-table::
   :header-rows: 1
   :widths: 34 8 29 29

   * - Case
     - Severity
     - Fix
     - Covered by
   * - the buffer-match deck's ring stage is the half-size ring of before the drawing, at the old
       ring's control voltages and codes
     - lesser
     - the deck's ring stage follows the drawn ring, its devices, gate loads and extracted node
       wire, at the stored 800 MHz codes; it now shows rise_fall_match missed at ss_hot
       (3.82 ps), listed in ``signoff/pending``
     - ``signoff/buf.toml`` row rise_fall_match (``doc/runs/2026-12-24-buf-match-deck.md``)
   * - after one slip lock returns after four clean windows (1.3 to 1.6 us), while the slowest
       settling is 2.4 us
     - lesser
     - after a slip in lock, lock returns only after ten clean windows (3.2 us), beyond the
       slowest modelled settling of 2.64 us
     - logic bench case slip_relock_settled (``doc/runs/2026-12-24-logic-v2.md``)
   * - the mismatch samples of the phase spacing run at tt only, while ss_hot carries about 1 ps
       more systematic error and slower buffers (about 8.4 ps by scaling, an estimate)
     - lesser
     - run once outside CI: 3.078 to 8.429 ps over 20 samples, one over 8 ps, listed in
       ``signoff/pending`` until the folded ring removes the systematic part
     - ``doc/runs/2026-12-24-phases-ss-mismatch.md``
   * - the datasheet's characteristics still print 3.67 mW and an 854 MHz top band
     - lesser
     - the characteristics taken from the CI run of 16a609d
     - ``doc/datasheet.md``, section "Characteristics"
   * - no bench has supply impedance, while the ring's unstarved pfets share vdda with eight
       output drivers and the divider
     - lesser
     - none yet
     - not yet: the ``phases`` and ``loop`` decks with a supply network on vdda
   * - the README's start-up timing table gives 8954 and 8955 cycles where the start-up table
       gives 8960
     - lesser
     - the README's timing table taken from ``tests/cases/startup.toml``
     - README, section "Timing at tt"

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The ring's drift is larger than the first form assumed (-11.1 to -14.3% at ff from the
       cold end, +16.6% at vc_lo from the hot end), so a rate stored hot at ff needs about 22% of
       fine reach upward where 64 steps of 0.1% give 6.4%.
     - serious
     - Nine bits, steps of 0.1 to 0.25%, the stored code within half a band step of mid-range,
       each side at least abs(d) + 2% plus half a band step. In the plan. Two schematic forms
       reach 21 to 39% each way but step 0.04 to 0.29% across the code, so neither is on the
       main line (``doc/runs/2026-12-25-fine-control.md``).
     - Not yet: row fine_reach, and row vmon_no_trip for the end of range.
   * - W2
     - Kvco at a fixed vctrl falls to 0.65 to 0.85 of its cold value hot at ss and tt, which takes
       1.49 of the 1.56 that shape, temperature and trim may share, so the bandwidth and margin
       fail at the other end even with vctrl inside the window.
     - serious
     - The pump's unit current carries the opposite coefficient, the product Icp x R1 x Kvco / N
       is printed between the ends, and the trim steps with the fine offset where the bias cannot
       hold 8%. In the plan; not built.
     - Not yet: row gain_temperature, and rows loop_bandwidth_drift and phase_margin_drift at the
       tracked point.
   * - W3
     - A 0.5% step moves vctrl by 6 to 19 mV, and today's comparators have 7 to 9 mV of 3-sigma
       offset and 4.5 mV of hysteresis, so a window that cannot hunt is 22 to 40 mV wide, where
       the gain stays within 1.15 over about 34 mV at the worst corner.
     - serious
     - Steps of at most 0.25%, comparators of at most 3 mV offset and 2 mV hysteresis, a window
       from the measured gain curves with a margin of 1.5, and a ring redrawn to widen the
       straight span. In the plan; not built.
     - Rows vmon_low_hysteresis and vmon_high_hysteresis, met with 1.13 to 1.57 mV after the
       monitor's hysteresis segments were cut; rows vmon_low_offset_mismatch and
       vmon_high_offset_mismatch, missed and listed in ``signoff/pending`` (mean and three sigma
       of -5.95 to 9.65 mV and -3.21 to 8.02 mV at tt), since a pair large enough for 3 mV
       kicked vctrl past vmon_kick (``doc/runs/2026-12-25-vmon-offset.md``,
       ``doc/failures/vmon-offset-input-area.md``). Not yet: the to-trip rows at both window
       edges.
   * - W4
     - One instant step moves the detector-input phase by 33 to 568 ps, against 20 ps for a
       settled loop, which the DRAM side sees as phase wander.
     - serious
     - Each step slewed over at least 10 us in lock, with the slew shorted under hold; the
       decision wait covers the slew. In the plan. The schematic forms slew 9.0 to 20.3 us from
       10 to 90% with hold low and settle in 0.1 to 0.8 us with hold high
       (``doc/runs/2026-12-25-fine-control.md``); not on the main line.
     - Not yet: a model row with one slewed step within 20 ps.
   * - W5
     - Tracking hides drift from the other rates: 500 MHz tracked hot and then 800 MHz written
       misses band 10 by 3.73%, times out after 10.24 us, and a second write searches for at
       least 26 us.
     - serious
     - The offset is converted by the ratio of the two rates' step sizes, measured by the fine
       search, and added to the written rate's code. In the plan; not built.
     - Not yet: a model row on a write to each other rate after 145 C of tracking, lock within
       4 us and no search.

The lesser cases of that reading:

.. list-table::
   :header-rows: 1
   :widths: 34 8 29 29

   * - Case
     - Severity
     - Fix
     - Covered by
   * - a fine search by edge counts needs 200 to 1,000 edges a count, 28 to 180 us a rate
     - lesser
     - only the search's last counts are long, in the plan; not built
     - not yet: logic bench case on the fine search's time
   * - the drift is worst at vc_ml at ss
     - lesser
     - the tracking window is centred near vc_ml, in the plan
     - not yet: the ``bands`` bench's drift at the window's centre
   * - the fine code changing outside hold broke the rule that only the sequencer drives codes
     - lesser
     - the order against a write is stated in the plan: the write wins, and a slewing step
       counts as taken
     - not yet: logic bench case with a write during a slewing step
   * - the crossings runs did not include the band-hold bench
     - lesser
     - ``make crossings`` runs the ``bandhold`` bench with the other short benches
     - ``doc/runs/2026-12-22-crossings.md``, on the schematic ring; not run again on the drawn
       ring (item crossings of ``signoff/pending``)
   * - the documents named three misses at fewer corners than fail
     - lesser
     - written as failing: spacing at ss, both ends; bandwidth at ff, 1.71 V, 105 C; phase
       error at ss, 1.71 V, -40 C
     - ``signoff/pending`` items phase_spacing_ss and crossings
