# Run time of the blocks bench

The blocks bench measures every leaf block and writes the model's parameter file. The sign-off runs it at three
corners in the spec stage and again under two faults, so its run time sets much of the fault stage. The changes
below run its decks side by side from the start and drop runs that no figure needs. Every deck that still runs is
the same deck as before, so every printed figure and the parameter file stay the same to the digit.

## Changes

| Bench | Change | Why the figures stay |
|---|---|---|
| blocks | One pool of three simulations serves the whole bench from the start. The pump and detector chains are queued first. The presets, tuning bands, divider searches and the receiver, divider and detector noise decks fill the other workers. The tail kick of the ring's noise runs beside the frozen decks. Before, the pump, detector, tuning and noise parts ran one after another, two at a time. | The decks and their names are unchanged. Only the order in which they run changes. |
| blocks (detector) | The divider's highest working clock is found in two rounds. Every fifth point of the 900 to 4000 MHz grid and its top run first. Then only the four points between the last coarse pass and the first coarse fail run. That is 12 runs in place of 24 (tt) and 32 (ff_cold). | The same deck is run at each frequency, and the answer is the point below the first failure, as the upward sweep found it. A failure at any of the coarse points (900, 1400, ..., 3900 MHz) stops the search below it, as it stopped the sweep. A failing band narrower than 500 MHz below the edge is not seen. |
| blocks (noise) | The noise table reader finds the devices with listed generators from their name prefixes, in one pass. It compared every name with every other before. | Exactly the same devices are found. This removed about 40 s of Python time from the noise stage, time in which the workers were partly idle. |

bench/pump.py now sends every run of the pump part of the blocks bench through the pool it is given. Its probe is
queued ahead of the dc points. `pulse_sweep`, `probe`, `pulse_run` and `unit_currents` are unchanged, so the pump,
loop and bandhold benches run exactly as before and gain nothing from this change.

## Runs

Each run was `signoff sim -j 1 signoff/pll.toml blocks --corner C --out build/signoff/NAME`. The runs before used a
copy of ebce147 (two simulations at once). The runs after used 7e56d9d (three at once). The detector and pump are
extracted from layout, and the other blocks are schematics. Other helpers' simulations shared the machine. Four of
theirs were seen running beside the tt run after the change, and that load was not logged during the runs before.
The ngspice time is the sum of the logs' "Total elapsed time". The frozen `.noise` decks print none, so the sum of
every run's process time (deck written to log written) is given as well.

| Run | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| signoff wall time | 505 s | 244 s | 540 s | 243 s |
| bench span (first deck to last log) | 502 s | 241 s | 536 s | 240 s |
| ngspice time summed | 698 s (11.6 core-min) | 676 s (11.3) | 776 s (12.9) | 669 s (11.1) |
| process time summed | 724 s (12.1 core-min) | 699 s (11.7) | 803 s (13.4) | 692 s (11.5) |
| runs | 138 | 126 | 142 | 122 |
| divider fmax runs, ngspice time | 24, 53.0 s | 12, 24.4 s | 32, 62.7 s | 12, 21.7 s |
| printed figures | 215 | the same 215, every digit equal | 235 | the same 235, every digit equal |
| params.toml | | identical file | | identical file |

The figures include bandwidth 2.240 to 4.349 MHz, phase margin 53.01 to 55.43 degrees, relock 1.770 us,
rj_rms_ps 3.553, band codes 7, 10, 12, 13 and div_fmax_mhz 3000 at tt. At ff_cold they include bandwidth 2.337 to
4.176 MHz, relock 1.450 to 1.940 us, rj_rms_ps 3.016, band code 9 at 800 MHz and div_fmax_mhz 3800. Both corners
give these before and after. phase_noise.csv is identical too.

At tt the pump chain now ends at 85 s and the detector chain at 120 s. The tuning bands end at 190 s, and the noise
stage after the model takes 50 s, most of it the three kick transients side by side (34 s each). The wall target of
4.5 minutes with three cores is met at both corners. The ngspice target of 8 core-minutes is not met. The time of
the decks that stay (pulse transfer 184 s, tuning 241 s, kicks 100 s, detector 64 s at tt) is unchanged, and the
changes below that cut it moved figures.

## Tried and not taken

| Change | Result |
|---|---|
| 16 kick phases in place of 32 (replayed from the tt run's kick waveforms, every other kick) | vco_flicker_corner_mhz 4.362 to 5.133, rj_rms_ps 3.553 to 3.632, kick linearity 2.81% to 3.57%. |
| Tuning runs at 50 steps a cycle in place of 60 (bands 7 and 13 at tt) | Frequencies 340 to 1120 ppm lower. A uniform 100 ppm shift of the table (replayed) moves dcount_5 from 17 to 18, relock from 1.770 to 1.760 us and bandwidths by up to 0.16%. |
| No guess runs, each band's period predicted from bands 0 and 15 (1/f linear in the code, within 0.7% of the guess runs at tt) | Frequencies 5 to 91 ppm away from the runs with the guess (bands 7 and 13 at tt), enough to move the model figures in their last digit. Saves about 35 s of ngspice time. |
| PLATEAU_CYCLES 12 in place of 14, with 8 cycles after the pump's 600 ps step in place of 12 (one run at tt and at ff_cold) | Tuning 205 s to 168 s and each step run 56 s to 44 s of ngspice time (tt), 10.1 core-minutes in all. But 27 figures moved at tt and 37 at ff_cold: bandwidths by one in the last digit (up to 0.05%), vco_kick_linearity_pct 2.81 to 2.73, rj_rms_ps 3.553 to 3.554, through the lock point that the tuning table sets. The cp_settle_cycles figures stayed equal (2 and 1 at tt, 1 and 1 at ff_cold, and the same counts when the existing step waveforms are cut at 5 to 12 cycles), but the shorter step runs were not given a run of their own before the deadline. |
