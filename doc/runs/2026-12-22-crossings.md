# Block benches at the crossings

The locked corners pair each process with one supply and temperature end and with passives that move the same way. The specification's ranges also allow the crossings below, and `make crossings` runs the short block benches there, outside CI, through the configuration `bench/crossings.toml` (kind models, the same cells, kit and simulator options as the sign-off configuration, no rows). The passive crossings keep the supply and temperature of the locked corner whose transistors they use, so that only the resistors and capacitors differ from that corner.

| Crossing | Process | Supply | Temperature | res_high_po and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 105 C | low |
| ff_low_hot | ff | 1.71 V | 105 C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 C | high |
| ss_hot_rc_low | ss | 1.71 V | 105 C | low |

The benches are latch, bands, bandhold, drift, preset and blocks, each at the crossing's own temperature except bandhold, which runs both ends in its own decks. The ring benches at ss_cold and ff_hot repeat the locked corners' runs at -40 C and 105 C, which the rows with two temperatures already make, and gave the same figures as those runs. blocks had run only at each locked corner's own temperature, so it is new at every crossing.

## Runs

Everything was run from schematic netlists in clean exports of the repository. `make crossings` ran in an export of commit "Crossings configuration and make crossings: the short block benches at the supply, temperature and passive crossings, outside CI", one bench at a time with two simulations side by side, and took 40 minutes. There every blocks run stopped at once, because the pump bench looked its calibrated trim up by the corner's name. After the pump bench took the trim from the corner parameter `pump_trim`, `make crossings CROSSING_BENCHES=blocks` ran again in an export of commit "Pump bench takes its calibrated trim from the corner parameter pump_trim outside the locked corners; crossings set it". The crossings set pump_trim to the trim that calibration chose for 800 MHz at the locked corner of the same process (4 for ss, 5 for ff). The model's own calibration then chose trim 6 at ff_hot and 4 at ff_cold_rc_high for 800 MHz, so the pulse figures there come from the neighbouring trim. This second run took 30 minutes.

| Bench | Time at each crossing |
|---|---|
| latch | 8 to 11 s |
| bands | 87 to 129 s |
| bandhold | 90 to 132 s |
| drift | 240 to 287 s |
| preset | 3 to 4 s |
| blocks | 337 to 404 s, and 228 s to the stop at ss_cold |

## Results

| Bench | Crossing | Key figures | Rows |
|---|---|---|---|
| latch | ss_cold | 21 cycles | ring_start met |
| latch | ff_hot | 42 cycles | ring_start met |
| latch | ff_low_hot | 36 cycles | ring_start met |
| latch | ff_cold_rc_high | 35 cycles | ring_start met |
| latch | ss_hot_rc_low | 27 cycles | ring_start met |
| bands | ss_cold | top 907.44 MHz, bottom 208.03 MHz, overlap 32.40%, 548.7 MHz/V | band_top, band_bottom, band_overlap met |
| bands | ff_hot | top 1330.87 MHz, bottom 418.49 MHz, overlap 43.34%, 227.4 MHz/V | band_top, band_bottom, band_overlap met |
| bands | ff_low_hot | top 1177.59 MHz, bottom 362.73 MHz, overlap 48.09%, 380.4 MHz/V | band_top, band_bottom, band_overlap met |
| bands | ff_cold_rc_high | top 1465.83 MHz, bottom 343.38 MHz, overlap 13.68%, 341.9 MHz/V | band_top, band_bottom, band_overlap met |
| bands | ss_hot_rc_low | top 894.89 MHz, bottom 272.32 MHz, overlap 57.45%, 443.3 MHz/V | band_top, band_bottom, band_overlap met |
| bandhold | ss_cold | 8.94% (600 MHz calibrated hot) | band_hold met |
| bandhold | ff_hot | 0.87% (500 MHz calibrated cold) | band_hold met |
| bandhold | ff_low_hot | 1.80% (700 MHz calibrated cold) | band_hold met |
| bandhold | ff_cold_rc_high | -3.04% (500 MHz calibrated cold), also -1.42% at 600 MHz and -2.52% at 700 MHz | band_hold missed |
| bandhold | ss_hot_rc_low | 5.91% (700 MHz calibrated cold) | band_hold met |
| drift | ss_cold | 0.0000%, band 15 at 0.7809 V | bank_drift met |
| drift | ff_hot | 0.0002%, band 10 at 0.8291 V | bank_drift met |
| drift | ff_low_hot | 0.0004%, band 12 at 0.7250 V | bank_drift met |
| drift | ff_cold_rc_high | 0.0002%, band 11 at 0.8038 V | bank_drift met |
| drift | ss_hot_rc_low | 0.0000%, band 15 at 0.7583 V | bank_drift met |
| preset | ss_cold | 425.0 ns, time constant 72.2 ns | preset_settle met |
| preset | ff_hot | 258.3 ns, time constant 45.1 ns | preset_settle met |
| preset | ff_low_hot | 258.3 ns, time constant 46.5 ns | preset_settle met |
| preset | ff_cold_rc_high | 392.0 ns, time constant 66.0 ns | preset_settle met |
| preset | ss_hot_rc_low | 267.7 ns, time constant 47.8 ns | preset_settle met |
| blocks | ss_cold | pump settling 3 cycles, detector offset -7.99 ps; stopped at the filter preset fit, so no model figures | pump_settle met; loop_bandwidth, phase_margin and relock_time not measured |
| blocks | ff_hot | pump settling 2 cycles, bandwidth 3.22 / 3.52 / 4.48 / 4.43 MHz for N = 5 / 6 / 7 / 8, phase margin 56.98 deg worst, relock 1.61 us, 800 MHz at band 10 trim 6 | pump_settle, loop_bandwidth, phase_margin, relock_time met |
| blocks | ff_low_hot | pump settling 2 cycles, bandwidth 4.25 / 2.99 / 5.42 / 5.03 MHz for N = 5 / 6 / 7 / 8, phase margin 55.62 deg worst, relock 1.67 us, 800 MHz at band 12 trim 5 | loop_bandwidth missed; pump_settle, phase_margin, relock_time met |
| blocks | ff_cold_rc_high | pump settling 2 cycles, bandwidth 2.03 / 3.17 / 2.94 / 3.59 MHz for N = 5 / 6 / 7 / 8, phase margin 56.97 deg worst, relock 2.27 us, 800 MHz at band 11 trim 4 | pump_settle, loop_bandwidth, phase_margin, relock_time met |
| blocks | ss_hot_rc_low | pump settling 2 cycles, bandwidth 3.71 / 4.39 / 3.39 / 5.69 MHz for N = 5 / 6 / 7 / 8, phase margin 55.25 deg worst, relock 1.54 us, 800 MHz at band 15 trim 4 | loop_bandwidth missed; pump_settle, phase_margin, relock_time met |

## Misses

The band hold misses where fast transistors meet high passives. At ff_cold_rc_high the high MIM corner makes every bank capacitor larger against the ring's fixed load, so each code step is wider and the overlap of adjacent bands falls to 13.68% of the narrower span (43.34% with low passives). Calibrated at -40 C for 500 MHz, the search keeps band 4 (485.9 MHz at vc_mid against 518.3 MHz for band 5, both 2 counts from the target, where a tie keeps the lower code). Band 4 reaches 517.9 MHz at vc_hi at -40 C and 484.8 MHz at 105 C, so 500 MHz lies 3.04% above its reach once hot. Only 6.6% of tuning lies between vc_mid and vc_hi in that band, against 12.4% below vc_mid.

At ss_cold the blocks bench stopped where it fits the loop model's single preset time constant to the filter's preset runs. From vc_lo (0.513 V) to vc_hi (1.095 V), vctrl departs from the best first-order preset by 16.8 mV rms, and the bench accepts 2% of the step, 11.6 mV. The four other presets fitted with 61.6 to 69.5 ns. The preset still settles in time, since the preset bench gave 425.0 ns at this crossing against the row's 490 ns, so the filter works here but the model's preset does not describe it, and the model figures of this crossing are missing. The pump and detector parts of the bench ran.

At ff_low_hot the loop model puts the closed-loop bandwidth at 5.42 MHz for N = 7 and 5.03 MHz for N = 8, above the 5 MHz limit. The trim comes from the gain counted between vc_ml and vc_mh (dcount 18, so trim 5, at both rates), while the oscillator's gain at the locked control voltage is 337.1 and 358.0 MHz/V, and the pump's pulse gain is 1.23. At ff_hot the same figures are dcount 15, trim 6, 263.1 and 297.0 MHz/V and a pulse gain of 1.08.

At ss_hot_rc_low the bandwidth for N = 8 is 5.69 MHz. Here dcount is 22 at 800 MHz, so trim 4, the oscillator's gain at the locked control voltage is 495.1 MHz/V, and the pump's pulse gain is 1.37. The pump's unit currents are 4.85 and 5.15 uA (up, down) against 4.01 and 3.95 uA in the committed ss_hot parameter file, whose pulse gain is 1.07, and the locked ss_hot corner gave 4.37 MHz for N = 8. The calibration sets the trim from the oscillator's counted gain alone, so the unit current's spread with the resistor corner reaches the bandwidth.

## Blocks with the drawn detector and pump, K0 = 76

The sign-off configuration now extracts pll_pfd and pll_cp from their GDS, and K0 is 76 in the model and the logic. The crossings configuration takes the same two drawn cells, and pump_trim is now the trim that calibration chooses for 800 MHz at the locked corner of the same process with K0 = 76 (2 for ss, 3 for ff). `make crossings CROSSING_BENCHES=blocks` ran at the five crossings in a clean export of commit "Crossings configuration: drawn detector and pump, pump_trim at the K0 = 76 calibrated trims", after `make layout` there, one run at a time with two simulations side by side. The detector and pump were simulated from Magic's extraction of the drawn cells, and the other six cells from schematic netlists. A run took 413 to 464 s, and 287 s to the stop at ss_cold.

| Crossing | Bandwidth for N = 5 / 6 / 7 / 8 (MHz) | Worst phase margin (deg) | Relock (us) | Pump settling (cycles) | Pulse gain | Zero offset (ps) | Detector reset (ps) | Detector offset (ps) | Model trim at 800 MHz |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | not measured | not measured | not measured | 2 | 1.327 | 134.6 | 335.0 | -10.97 | not measured |
| ff_hot | 2.452 / 2.663 / 3.350 / 3.309 | 56.34 | 1.610 | 2 | 1.134 | -56.2 | 199.6 | -5.25 | 4 |
| ff_low_hot | 2.804 / 2.046 / 3.551 / 3.292 | 54.59 | 1.560 | 2 | 1.221 | -50.2 | 232.2 | -6.90 | 3 |
| ff_cold_rc_high | 1.619 / 2.486 / 2.301 / 3.395 | 57.44 | 2.270 | 2 | 1.223 | -18.8 | 196.3 | -5.38 | 3 |
| ss_hot_rc_low | 2.926 / 3.437 / 2.182 / 3.526 | 55.10 | 1.470 | 2 | 1.431 | -62.8 | 307.0 | -8.95 | 2 |

The pulse gain, zero offset and pump settling are measured at pump_trim. At ff_hot the model chose trim 4 for 800 MHz, so those figures there come from the neighbouring trim. At the other three crossings with model figures the two trims agree.

pump_settle (at most 3 cycles) is met at all five crossings. phase_margin (at least 50 deg) and relock_time (at most 4 us) are met at the four crossings with model figures. loop_bandwidth (2 to 5 MHz) is met at ff_hot, ff_low_hot and ss_hot_rc_low and missed at ff_cold_rc_high, where N = 5 gives 1.619 MHz. The misses above 5 MHz of the schematic run at ff_low_hot and ss_hot_rc_low are gone, and the highest bandwidth at any crossing is now 3.551 MHz. Three rates come within 0.31 MHz of the floor: 2.046 MHz for N = 6 at ff_low_hot, 2.182 MHz for N = 7 at ss_hot_rc_low and 2.301 MHz for N = 7 at ff_cold_rc_high.

At ss_cold the bench stopped again at the filter preset fit, with the same 16.8 mV rms error as in the schematic run, because the filter and the ladder did not change. The pump and detector parts ran, and the loop figures of this crossing are still missing.

At ff_cold_rc_high the N = 5 calibration keeps band 4, as in the band hold miss. This band gives 464.9 MHz at vc_ml, 499.5 MHz at vc_mh (0.984 V) and 517.5 MHz at vc_hi, so 500 MHz locks at about vc_mh, where the band flattens. The gain count between vc_ml and vc_mh (dcount 17, about 182 MHz/V) sets trim 3, while the oscillator's gain at the lock point is 105.7 MHz/V. With K0 = 101 the same count gave trim 5 and 2.03 MHz, so the lower K0 removed the margin that this rate had above the floor.

The zero offset at ss_cold is 134.6 ps, against 75.0 ps on the schematic pair at trim 4. Near zero offset the charge per cycle rises by 0.017 fC/ps at trim 2 against 0.026 fC/ps at trim 4, and its value at zero offset is -2.09 fC against -1.69 fC, so the offset grew mostly with the lower trim. This is above the 100 ps that the static phase error row allows on the closed loop at the locked corners. The loop bench was not run at the crossings, so the static phase error there is not measured.

## After the stored codes, the measured preset gates and K0 = 66

`make crossings` ran again after the loop rows moved onto every stored code, the model took the
measured preset gates and the pump's charge delay, and K0 fell to 66. The design files are those of
commit 79ccc4e. ss_cold, ff_hot and ff_low_hot ran one after the other in an export of commit 8bf5e2a
with the changes of 79ccc4e to the calibration, the pump bench and, from ff_hot on, the band-hold
bench and this configuration copied in; ff_cold_rc_high and ss_hot_rc_low ran in two exports of
79ccc4e beside it (`make crossings CROSSINGS=...`), so three crossings ran side by side with other
simulations. The band-hold bench at ss_cold first stopped, because it then read the committed
parameter file of its corner and a crossing has none; it was run again at ss_cold after it measured
its own pulse gain and charge delay. Every run exited with 0 apart from that first band-hold run.
The detector and pump were extracted from the drawn cells, and every other cell was a schematic.

| Bench | Time at each crossing |
|---|---|
| latch | 7 to 11 s |
| bands | 78 to 156 s |
| bandhold | 237 to 489 s |
| drift | 268 to 418 s |
| preset | 2 to 4 s |
| blocks | 587 to 855 s |

| Crossing | Ring start, bank drift, preset | Bands: top, bottom, overlap | Band hold | Bandwidth, every stored code | Least margin | Relock | Jitter (estimate) | Zero offset at the pulse trim |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1, 0.0001%, 425.0 ns | 875.4, 205.6 MHz, 35.6% | 6.07% | 2.05 to 3.78 MHz | 53.32 deg | 1.87 us | 3.77 ps | 134.6 ps (trim 2) |
| ff_hot | 1, 0.0000%, 258.3 ns | 1279.9, 411.7 MHz, 46.7% | -1.39% | 2.14 to 3.37 MHz | 52.56 deg | 1.94 us | 3.90 ps | -56.2 ps (trim 3) |
| ff_low_hot | 1, 0.0004%, 258.3 ns | 1132.7, 356.9 MHz, 51.1% | 6.35% | 2.57 to 3.79 MHz | 53.91 deg | 1.95 us | 3.86 ps | -50.2 ps (trim 3) |
| ff_cold_rc_high | 1, 0.0000%, 392.0 ns | 1409.0, 339.1 MHz, 18.8% | -4.54% | 1.49 to 4.58 MHz | 51.08 deg | 2.04 us | 2.85 ps | -18.8 ps (trim 3) |
| ss_hot_rc_low | 1, 0.0001%, 267.7 ns | 863.0, 268.2 MHz, 59.7% | 7.88% | 2.43 to 3.97 MHz | 52.98 deg | 1.74 us | 4.10 ps | -62.8 ps (trim 2) |

| Crossing | Bandwidth at the other temperature end, every stored code | Least margin at the other end |
|---|---|---|
| ss_cold | 1.50 to 4.67 MHz | 50.16 deg |
| ff_hot | 1.37 to 6.21 MHz | 46.25 deg |
| ff_low_hot | 1.54 to 6.56 MHz | 48.40 deg |
| ff_cold_rc_high | 1.03 to 6.26 MHz | 43.81 deg |
| ss_hot_rc_low | 1.94 to 5.73 MHz | 50.79 deg |

The blocks bench now runs through at ss_cold, with the preset gates fitted within 3.5 mV rms, so
that crossing has its model figures. The misses are these:

- loop_bandwidth at ff_cold_rc_high: 700 MHz can be stored in band 9 at trim 3 or 4 as well as in
  band 10 at trim 2, because the band search's counts there read either way. Band 9 locks on the
  flat top of its curve and gives 1.49 and 1.85 MHz.
- band_hold at ff_cold_rc_high (-4.54%, 700 MHz in band 9 stored at -40 C, and -0.30% at 800 MHz in
  band 11) and at ff_hot (-1.39%, the ff_cold case seen from the hot end).
- loop_bandwidth_drift and phase_margin_drift at every crossing, as at the locked corners.
- static_phase_error at ss_cold: 173.7 ps on transistors (record "Loop at ss, 1.71 V and -40 C",
  section "After K0 = 66"), from the pump's zero offset at low trim (134.6 ps at trim 2 in the
  blocks bench above, 211.6 ps at trim 0 in the pump bench).

The ff_low_hot and ss_hot_rc_low bandwidth misses of the first schematic run stay gone, and the
1.62 MHz of ff_cold_rc_high at N = 5 in the first drawn run is now 2.91 MHz at that rate (band 5 trim 2, its only stored code).
