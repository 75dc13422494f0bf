# Hebe-Strobe datasheet

Hebe-Strobe is the clock IP of a DRAM controller PHY on SKY130 at 1.8 V. It is an integer-N
charge-pump PLL that takes a 100 MHz reference and delivers eight phases, 45 degrees apart, at
500, 600, 700 or 800 MHz, selected by a register write. The PHY takes its command clock from
these phases, and the write strobe's quarter-cycle shift is two phases on. The IP calibrates its
oscillator band and pump current at start-up for every rate, flags lock and loss of lock, and
reports its calibration codes and a calibration failure.

```
ref_in -> refrx --fref--> pfd --up,dn--> cp --vctrl--> lf --vctrl--> vco --n0..n7--> buf x8 --> ph0..ph7
                           ^              ^ trim[3:0]   ^ pre_*      ^ band[3:0]          | tap (ph0 only)
                           +--fdiv-- div (n_sel[1:0]) <-------------------------------------+
pll_ctrl (fref domain): start-up, band search, pump trim, lock and loss of lock, rate register
```

The detector is a full-range TSPC phase-frequency detector with a pseudo-NOR reset, and the pump
is a current-amplifier pump with a standby current that keeps its output stage on. The oscillator
is a four-stage pseudo-differential ring, starved from its nfet side, with a 4-bit switched MIM
bank on every node. The filter is a two-pole, one-zero network of res_high_po and MIM capacitors
with preset gates to a resistor ladder.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| ref_in | in | 100 MHz reference, driven through a 50 ohm source |
| rst_n | in | active-low reset, asynchronous assertion, synchronised release |
| cfg_we | in | register write strobe, sampled on the rising ref_in edge |
| cfg_rate[1:0] | in | rate field of the write |
| ph0 to ph7 | out | eight phases, ph(k) lags ph0 by k x 45 degrees, each loaded by the PHY's phase mux |
| lock | out | phase settled: eight 32-cycle windows from the release of the detector, the last four without a slip, and after a slip in lock ten clean windows (3.2 us); low while cal_fail is set or the reference is stopped |
| lol | out | sticky loss of lock: two slips in lock, a stopped reference in lock, or no lock within 32 windows of release |
| cal_fail | out | the rate in the register failed calibration |
| drift | out | sticky: vctrl left the monitor's window while locked, so every rate is searched again at its next write |
| band[3:0], trim[3:0] | out | calibration codes in use |
| vdda, vssa | supply | 1.8 V, 5% either way |

lock, lol and drift are cleared by a write and by reset. lock and lol reach the outputs from the
reference watchdog through gates only, so they follow a stopped reference while the reference's
own clock domain stands still. A reader in another clock domain must synchronise them.

## Registers

| Field | Reset | Codes |
|---|---|---|
| cfg_rate[1:0] | 3 | 0: N = 5 (500 MHz), 1: N = 6 (600 MHz), 2: N = 7 (700 MHz), 3: N = 8 (800 MHz) |

The writer must be clocked by the reference. cfg_we and cfg_rate must change between 0 and 2 ns
after a rising ref_in edge and hold for one period, because the register takes them without a
synchroniser. A writer clocked by the IP's own phases is not supported, since it sits at a fixed
but unknown offset from the reference edge.

A write during calibration is held until calibration ends. A write after that drops lock and
clears lol and drift. It then either reloads the codes stored for the new rate under hold and
restarts acquisition, with lock 3.28 us after the write, or searches that rate again and stores new
codes, with lock about 24 us after the write. A rate is searched again when it failed calibration,
when drift was set since its last search, or when it lost lock by slips or by the acquisition
timeout while in use. A stopped reference makes no rate stale.

## Start-up sequence

After reset is released the bias settles for 200 reference cycles. The logic then calibrates the
four rates in turn with the detector held and vctrl preset to ladder taps: a band search at vc_mid,
the code above counted at vc_ml, a bracket at vc_lo and vc_hi, and a gain count over 512 cycles that
sets the pump trim. The gain count is taken on the side of vc_mid where the chosen band locks. The band
is counted at vc_mid first, and a count above 512 means it locks below vc_mid, so vc_ml is counted
next. Otherwise vc_mh is counted. The top band has no code above it, so it is
bracketed alone. Every count is taken as two halves and kept only when they agree within one
edge, so a pause of the reference inside a count never stores a code. A count whose halves
disagree four times fails the rate. The rate in the register is then loaded with vctrl preset to
vc_mid, and the detector is released. lock is flagged eight 32-cycle windows after the release
when the last four of them held exactly 32 divider edges, which covers the slowest settling of
the detector-input phase to within 20 ps in the loop model (2.42 us after the write at ss_hot,
2.24 us at ss, 1.71 V and -40 C, run record "Calibration logic that holds") with 0.86 us to
spare. Where lock has not come 32 windows (10.24 us) after the release, lol is set.

The times below come from the start-up cases of the register-level logic closed around the loop
model at each corner, as `make startup` writes them to `tests/cases/startup.toml` on the committed
parameter files (K0 = 84). They are model figures in reference cycles of 10 ns. The bias settles
for 200 cycles before the first search.

| Event | tt | ss_hot | ff_cold |
|---|---|---|---|
| calibration of each rate | 21.06 to 21.09 us | 19.74 to 21.08 us | 21.07 us |
| reset release to the end of calibration | 86.32 us | 84.97 us | 86.30 us |
| reset release to lock at 800 MHz (cold start) | 89.60 us | 88.25 us | 89.58 us |
| register write to lock flag, any rate change | 3.28 us | 3.28 us | 3.28 us |

The settling of the detector-input phase to 20 ps after a write is not in that file. The run record
"Calibration logic that holds" gave 1.93 us at tt (500 to 700 MHz), 2.42 us at ss_hot (500 to
800 MHz) and 1.79 us at ff_cold (800 to 500 MHz) for the slowest change, on the parameter files of
its time, and the logic bench's lock_settled cases check on the present files that the flag never
comes first.

During a search the phases run off rate. The oscillator steps through the bands of the search at
the ladder taps, so at ff_cold an 800 MHz search runs the phases from 704 to 1,009 MHz and a
500 MHz search up to 753 MHz, for the 20 to 21 us of the search and the 3.3 us of acquisition
after it. A write must therefore be made only with the DRAM in self-refresh and the PHY's clock
gated by lock. A reload stays near the new rate, but its phases are not valid before lock either.

A reference that stops drops lock and, from lock, sets lol within about 16 divider cycles. When it
returns, the stored codes of the rate in use are reloaded without a write and lock returns once
the loop has settled, while lol stays set. A reference that stops during a calibration count
restarts that count.

The following cases are not covered by the logic:

- A writer that is not synchronous to ref_in (see "Registers").
- Settling at the hot end of ff: the lock criterion was checked on the parameter files of tt,
  ss_hot, ff_cold and ss at 1.71 V and -40 C, and no file at ff and 105 C was made.
- The lock criterion was checked on the nominal codes of each rate. The codes that one more or
  one less edge in a count would store were not run through every rate change.

## Characteristics

Every figure of this section comes from the CI run of 2e7cd62 (run record "CI run of 2e7cd62",
`.ci/run` on a clean clone), with the two-stage phase buffer, K0 = 84 and the loop bench started
from the model's quiet start, unless the text names another run. The
rows that the design misses are listed in `signoff/pending`.

The specification asks every row to hold from -40 to 105 C. The corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 105 C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 C, low
resistors and capacitors). Rows with two temperatures were run at -40 and 105 C at each corner's
process and supply, and the worse figure is given. The source column says where each figure comes
from: "extracted" where the detector, pump, ring oscillator and phase buffers are their netlists
extracted from layout and the other blocks schematics, "schematic" where every block in the bench
is a schematic, and "model" where the loop model computes the figure from parameters that the
blocks bench measured on those netlists at the same corner. The model's rows are judged on every
code that the logic can store, and the worst is given. "Least margin" is the distance of the worst
figure from its limit, at the corner given, and margins of percentages are in percentage points.

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| fastest band at vc_hi | at least 800 MHz | 1011.80 MHz | 813.10 MHz | 1174.39 MHz | 13.10 MHz (ss_hot, -40 C) | extracted |
| slowest band at vc_lo | at most 500 MHz | 271.54 MHz | 193.93 MHz | 401.38 MHz | 98.62 MHz (ff_cold, -40 C) | extracted |
| least overlap of adjacent bands | at least 10% | 54.19% | 53.44% | 51.08% | 41.08 points (ff_cold, -40 C) | extracted |
| lock on transistors at 800 MHz | 1 | 1 | 1 | 1 | met | extracted |
| static phase error, no trim | at most 100 ps | 20.32 ps | 52.33 ps | 2.86 ps | 47.67 ps (ss_hot) | extracted |
| reference spur at 800 MHz | at most -32 dBc | -74.27 dBc | -75.73 dBc | -66.46 dBc | 34.46 dB (ff_cold) | extracted |
| power at 800 MHz, buffers and drift monitor included | at most 12 mW at tt | 7.29 mW | 5.50 mW | 9.59 mW | 4.71 mW (tt) | extracted |
| model against transistors on a 100 ps step | at most 20% | 7.53% | 5.34% | 4.47% | 12.47 points (tt) | extracted and model |
| phase spacing at 800 MHz, no mismatch | at most 8 ps | 2.376 ps | 3.356 ps | 1.347 ps | 4.644 ps (ss_hot) | extracted |
| phase spacing, 20 mismatch samples | at most 8 ps | 2.539 to 6.516 ps | | | 1.484 ps (tt) | extracted |
| bandwidth, every stored code of every rate | 2 to 5 MHz | 3.04 to 4.34 MHz | 2.80 to 4.53 MHz | 2.47 to 4.55 MHz | 0.45 MHz (ff_cold) | model |
| phase margin, every stored code | at least 50 deg | 53.81 deg | 50.12 deg | 53.28 deg | 0.12 deg (ss_hot) | model |
| integrated random jitter, 100 kHz to 50 MHz, 800 MHz (estimate) | at most 10 ps | 2.727 ps | 3.058 ps | 2.629 ps | 6.942 ps (ss_hot) | model on simulated sensitivities and device noise |
| integrated random jitter, stretch (estimate) | at most 7 ps | 2.727 ps | 3.058 ps | 2.629 ps | 3.942 ps (ss_hot) | as above |
| settling after 500 to 800 MHz, to 20 ps, every pair of stored codes | at most 4 us | 1.76 us | 2.36 us | 1.33 us | 1.64 us (ss_hot) | model |
| logic bench failures, unknown outputs after reset, 36 cases | 0, 0 | 0, 0 | | | met | Icarus, register level |
| setup slack (slow), hold slack (fast) with 5% derate | at least 0 ns | 0.1872 ns, 0.0867 ns | | | 0.0867 ns (hold) | OpenROAD flow, routed |
| routing and antenna violations | 0 | 0 | | | met | OpenROAD flow, routed |

The power limit is set at tt, and the other corners are given for information.

The model rows (bandwidth, phase margin, jitter, settling) are judged at each corner's own
temperature: tt at 27 C, ss_hot at 105 C and ff_cold at -40 C. At ff, 1.71 V, 105 C with low
passives, a crossing that no column holds, the bandwidth for 600 MHz at the code that the
calibration's nominal counts store exceeds 5 MHz, so loop_bandwidth fails there; it is listed in
`signoff/pending` (item crossings) and has no run record of the project.

The mismatch row of the phase spacing, signed at tt, fails at ss at both temperature ends (one of
the 20 samples over 8 ps at ss_hot, run record "Phase spacing under mismatch at ss_hot", and one at
ss, 1.71 V, -40 C, which no run record of the project holds) and is listed in `signoff/pending`.

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| ring leaves the latched state (-40, 105 C) | 1 | 1 | 1 | 1 | met | extracted, latch |
| bank drift, 100 ns to 3 us after start and after a band change (-40, 105 C) | at most 0.05% | 0.0002% | 0.0002% | 0.0015% | 0.0485 points (ff_cold, -40 C) | extracted, drift |
| preset settling to 2 mV from the opposite tap (-40, 105 C) | at most 490 ns | 337.5 ns | 430.0 ns | 258.3 ns | 60.0 ns (ss_hot, 105 C) | schematic, preset |
| pump charge settling after a 600 ps offset step | at most 3 cycles | 2 | 2 | 1 | 1 cycle (tt, ss_hot) | extracted, blocks |
| stored codes with cal_fail at a rate whose nominal calibration passes | 0 | 0 | 0 | 0 | met | model, blocks |
| band kept from one temperature end reaches its rate at the other, every stored code | at least 0% | 2.27% | 1.64% | -6.13% (missed) | -6.13 points (ff_cold) | extracted, bandhold |
| model bandwidth at the other temperature end, every stored code | 2 to 5 MHz | 1.574 to 6.292 MHz (missed) | 1.784 to 4.325 MHz (missed) | 4.61 to 10.446 MHz (missed) | -5.446 MHz (ff_cold) | extracted and model, bandhold |
| model phase margin at the other temperature end, every stored code | at least 50 deg | 48.39 deg (missed) | 50.97 deg | 39.00 deg (missed) | -11.00 deg (ff_cold) | extracted and model, bandhold |
| lock point inside the drift monitor's asserting trips at both temperature ends, every stored code | at least 0 mV | 148.04 mV | 85.11 mV | no value (missed) | not measured at ff_cold | CI run of 27813a1, extracted, bandhold |
| model bandwidth from the lock point to each monitor trip, both ends, every stored code | 2 to 5 MHz | 1.572 to 6.294 MHz (missed) | 1.588 to 5.207 MHz (missed) | no value (missed) | -1.294 MHz (tt) | extracted and model, bandhold |
| model phase margin from the lock point to each monitor trip, both ends, every stored code | at least 50 deg | 48.38 deg (missed) | 48.24 deg (missed) | no value (missed) | -1.76 deg (ss_hot) | extracted and model, bandhold |
| pump zero offset at the lowest storable trim (-40, 105 C) | at most 100 ps | 24.68 ps | 181.51 ps at -40 C (missed) | 12.55 ps | -81.51 ps (ss_hot, -40 C) | extracted, pump |
| drift monitor trips inside vc_lo and vc_hi (-40, 105 C) | at least 11 mV | 15.58 mV | 14.85 mV | 16.35 mV | 3.85 mV (ss_hot, 105 C) | schematic, vmon, CI run of 27813a1 |
| drift monitor trips inside the window, mean less three sigma of 20 samples | at least 0 mV | 9.48 mV |  |  | 9.48 mV (tt, high trip) | schematic, vmon, CI run of 27813a1 |
| drift monitor kick on vctrl (-40, 105 C) | at most 0.1 mV | 0.053 mV | 0.097 mV | 0.032 mV | 0.003 mV (ss_hot, 105 C) | schematic, vmon, CI run of 27813a1 |
| drift monitor current, en high and en low (-40, 105 C) | at most 20 uA, 500 nA | 11.26 uA, 31.9 nA | 8.65 uA, 8.6 nA | 14.69 uA, 196.5 nA | 5.31 uA (ff_cold, -40 C), 303.5 nA (ff_cold, 105 C) | schematic, vmon |
| detector reset overlap | 100 to 400 ps | 245.3 ps | 309.5 ps | 197.2 ps | 90.5 ps (ss_hot) | extracted, overlap, `signoff/pfd.toml` |
| pump up against down current at vc_mid | at most 8% | 5.35% | 5.02% | 5.67% | 2.33 points (ff_cold) | extracted, match, `signoff/cp.toml` |
| ring in band 15 at vc_hi (-40, 105 C) | at least 800 MHz | 1012.96 MHz | 813.90 MHz | 1175.66 MHz | 13.90 MHz (ss_hot, -40 C) | extracted ring with schematic buffers, top, `signoff/vco.toml` |
| phase buffer rising against falling delay | at most 2 ps | 0.63 ps | 3.82 ps (missed) | 1.14 ps | -1.82 ps (ss_hot) | extracted, match, `signoff/buf.toml` |
| Cell | Script | Size | Devices | Checks |
| pll_pfd | layout/pll_pfd.tcl | 18.8 x 11.9 um | 26 | Magic and KLayout DRC clean, Netgen LVS match, `signoff/pfd.toml` |
| pll_cp | layout/pll_cp.tcl | 83.2 x 132.5 um | 73 and 12 shorted dummies | Magic and KLayout DRC clean, Netgen LVS match, `signoff/cp.toml` |
| pll_vco | layout/pll_vco.tcl | 67.0 x 87.8 um | 145 | Magic and KLayout DRC clean, Netgen LVS match, `signoff/vco.toml` |
| pll_buf | layout/pll_buf.tcl | 6.775 x 10.85 um | 10 | Magic and KLayout DRC clean, Netgen LVS match, eight cells abutted DRC clean, `signoff/buf.toml` |
| Cell | Ports | Function |
| pll_refrx | in out vdda vssa | two-inverter receiver for the reference after its 50 ohm source |
| pll_bias | en iref_cp vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa | beta multiplier with start-up, unit current sunk from the pump's `iref`, res_high_po ladder at 0.30, 0.42, 0.47, 0.52 and 0.64 of vdda |
| pll_pfd | fref fdiv hold up upb dn dnb vdda vssa | full-range TSPC detector with reset device mr1 in each flip-flop and a pseudo-NOR reset; `hold` forces reset |
| pll_cp | up upb dn dnb trim0..trim3 iref vctrl vdda vssa | current-amplifier pump, Icp = I_unit x (trim + 1); up current from repeated 4 um nfet legs into the pfet mirror input, down current from repeated 4 um pfet legs into the nfet mirror input, both inputs kept on by the standby |
| pll_lf | vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa | R1 = 11.9 kohm with C1 = 26.7 pF, C2 = 1.78 pF; lvt preset gates from the zero node to the ladder taps |
| pll_vco | vctrl band0..band3 n0..n7 vdda vssa | four-stage pseudo-differential ring, nfet-starved, 4-bit switched MIM bank on every node; a hold nfet across each bank capacitor keeps an off bottom plate at its node's mean |
| pll_buf | in out tap vdda vssa | phase buffer of two inverters (pfet/nfet 5.6/3 um, then 6.2/2.8 um with hvt pfets), so out follows in; the tap inverter (0.84/0.42 um) is driven from the first stage, so the tap follows in as well |
| pll_div | clk n_sel0 n_sel1 fdiv vdda vssa | TSPC divide by 5 + n_sel, modulus taken at the terminal count |
| pll_vmon | vctrl en low high vdda vssa | drift monitor: two comparators against taps of its own 360 kohm res_high_po ladder, asserting trips at 0.310 and 0.631 of vdda (15 to 22 mV inside vc_lo and vc_hi), 1.5 mV of hysteresis switched in the ladder, 8 to 15 uA, both outputs 0 with en low |
| Port | Dir | Meaning |
| fref | in | 100 MHz reference |
| rst_n | in | active-low reset, asserted asynchronously, released through two flip-flops in each clock domain |
| cfg_we, cfg_rate[1:0] | in | register write, sampled on the rising fref edge |
| fdiv | in | divider output |
| band[3:0], trim[3:0], n_sel[1:0] | out | codes in use, changed only while hold is asserted |
| hold | out | detector held in reset, asserted from reset through calibration and each code reload |
| pre_lo, pre_ml, pre_mid, pre_mh, pre_hi | out | one-hot filter preset to a ladder tap, or none |
| en | out | bias enable, low in reset |
| vmon_low, vmon_high | in | asynchronous outputs of pll_vmon, vctrl below its low tap and above its high tap |
| lock | out | eight 32-cycle windows from release, the last four without a slip, and after a slip in lock ten clean windows; low while cal_fail is set or the reference is stopped |
| lol | out | sticky: two slips in lock, a stopped reference, or no lock within 32 windows of release; cleared by a write or reset |
| cal_fail | out | the rate in use failed calibration, following the rate register with no stale cycle |
| drift | out | sticky: the monitor tripped in lock, so every rate is searched again at its next write; cleared by a write or reset |
| Register field | Reset | Codes |
| cfg_rate[1:0] | 3 | 0: N = 5 (500 MHz), 1: N = 6 (600 MHz), 2: N = 7 (700 MHz), 3: N = 8 (800 MHz) |
| Port | Dir | Meaning |
| ref_in | in | 100 MHz reference |
| rst_n | in | active-low reset of the logic, asynchronous |
| cfg_we, cfg_rate[1:0] | in | rate write, sampled on the rising ref_in edge (0 to 3 for 500 to 800 MHz) |
| ph[7:0] | out | ph0 to ph7 of the core, 45 degrees apart in that order, 50% duty |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failed for the rate in use |
| drift | out | sticky drift flag of the monitor, modelled as two ideal comparators of the model's vctrl at `VMON_LOW_V` and `VMON_HIGH_V` of the include |
| band[3:0], trim[3:0] | out | codes in use, for observation |
| Parameter, define or plusarg | Default | Meaning |
| `HEBE_STROBE_PARAMS` (define) | `"hebe_strobe_tt.svh"` | include with the corner's figures |
| `BAND_SCALE` (parameter) | 1.0 | test hook of the model, every band's frequency scaled |
| `+hebe_strobe_band_scale=X` | none | the same hook at run time, over the parameter |
| Figure | Cycles | Time |
| reset release to lock at 800 MHz | 8960 | 89.60 us |
| reset release to the end of calibration | 8632 | 86.32 us |
| calibration of 500, 600, 700 and 800 MHz | 2106, 2109, 2106 and 2109 | 21.06 to 21.09 us |
| write to lock, every rate change | 328 | 3.28 us |
| stored band and trim, 500 to 800 MHz | 8 and 2, 10 and 5, 12 and 2, 13 and 5 |  |
| Bench | Cells | Prints |
| bands | bias, vco, buf | all 16 bands at the ladder's own vc_lo and vc_hi, vco_top_mhz, vco_bottom_mhz, band_overlap_pct, Kvco, power |
| loop | every leaf | locked, static_phase_error_ps, offset drift before the step and at the end, ref_spur_dbc, power_mw, model_error_pct, the nominal code and the stored code with the least pump current that it runs, device count |
| blocks | every leaf | pump figures (currents over trim, window and temperature, idle current, pulse transfer on the core's wiring, cp_settle_cycles), detector figures, each preset gate's conductance against the voltage across it with preset_gate_error_mv, the tuning curves of all 16 bands, the pump's charge delay, and from the model bandwidth_mhz and phase_margin_deg for every code that the logic can store, relock_us for every pair of stored 500 and 800 MHz codes, failed_outcomes, and the estimated rj_rms_ps at 800 MHz with its share by source from the ring's impulse sensitivity and the blocks' `.noise` |
| latch | vco, buf | whether the ring leaves its common-mode latched state, at both temperature ends |
| drift | vco, buf | drift_pct of the ring with vctrl held near 800 MHz, 100 ns to 3 us after start and after a band change |
| preset | bias, lf | preset_settle_ns from the opposite tap, preset_leak_na, the preset time constant |
| logic | none (Icarus) | failures and reset_unknowns of the cocotb bench in `tests/logic/`, closed around the loop model at the three corners' parameter files, the generated file of ss, 1.71 V, -40 C (`tests/cases/params_ss_cold.toml`) and a synthetic file |
| flow | none (OpenROAD, sky130hd) | setup_slack_ns (slow corner), hold_slack_ns (fast corner) and violations (routing and antenna) of the routed `pll_ctrl`, with the routed netlist proven equal to synthesis |
| phases | vco, buf, div, mux4_1 | spacing_error_ps, the largest distance of any adjacent phase spacing from 156.25 ps over 20 cycles, rising and falling edges, with four whole mux4_1 cells on every phase and the real divider, vctrl set by secant runs to within 0.05% of 800 MHz |
| bandhold | every leaf, vmon | band_hold_margin_pct, the least distance of each rate inside the reach of every band that the logic can store at the other temperature end, and for each stored code bandwidth_other_end_mhz and phase_margin_other_end_deg from the model on the band's curve, the pump's unit currents and the filter measured at the other end, with the pulse gain and charge delay at the corner's own temperature. It also measures the asserting trips of `pll_vmon` at both ends with the vmon bench's ramps and gives vmon_trip_margin_mv, the least distance of each stored code's lock point inside those trips at the calibration end and at the other end, and bandwidth_to_trip_mhz and phase_margin_to_trip_deg from the model with the loop locked on the band's own curve at the lock point and at each trip, pump and filter at that end |
| pump | refrx, bias, pfd, cp, lf, buf, div | cp_zero_offset_low_trim_ps, the detector-input offset at which the drawn detector and pump deliver no charge, at the lowest trim that the logic can store, run at -40 and 105 C |
| vmon | bias, lf, vmon | vmon_low_inside_mv and vmon_high_inside_mv (each output's asserting trip from the bias ladder's own vc_lo and vc_hi), the four trips, the hysteresis, each comparator's offset against its own tap and the tap, the supply current with en high and low, the kick on vctrl over C2 and the load on vctrl; each trip from a 0.1 V/us ramp and two slower passes |
| tuning | bias, vco, buf | every band at seven control voltages across the pump window (`make tuning`, not run in CI) |
| overlap (pfd.toml) | pll_pfd, extracted | pfd_overlap_ps with fref and fdiv together, loaded by the pump's switches |
| match (cp.toml) | pll_cp, extracted | cp_mismatch_pct, up against down current at vc_mid, trim 4 |
| Patch | Slip | Caught by |
| tests/faults/pump_output_narrow.patch | pump output mirror at a quarter of its width in the schematic | LVS of pll_cp (`signoff/cp.toml`); in `signoff/pll.toml` it aims at loop_bandwidth and is a listed miss, since every bench there simulates the drawn pump |
| tests/faults/filter_r1_short.patch | filter resistor drawn a quarter of its length | loop_bandwidth (model) |
| tests/faults/band_bank_swap.patch | capacitor sizes of bank bits 1 and 2 swapped | band_overlap |
| tests/faults/band_search_inverted.patch | band search comparison inverted | logic_bench |
| tests/faults/pfd_dnb_via_open.patch | the via from the dnb output to its pin left out of the detector's script | LVS of pll_pfd |

Band hold is missed at ff_cold, where a code stored at -40 C does not reach its rate at 105 C, so at
this corner a part calibrated cold cannot hold every rate once the die is hot until that rate is
searched again (section "Registers"). The ring's tuning curves flatten toward the top of the
window, so the gain at the lock point moves between the two temperature ends, and the loop's
bandwidth and margin at the other end and at the monitor's trips failed in that run. The ring attempts (run records "Band codes
held across temperature", "Ring with a linear tuning curve: attempts" and "Ring drift over
temperature: second round of attempts") met no set of rows together.

The pump's zero offset at ss, 1.71 V and -40 C is 181.51 ps at the lowest trim that the logic can
store, so the static phase error there can exceed 100 ps. The transistor loop at that point locked
with 157.8 ps on the schematic ring, before K0 = 66 (run record "Loop at ss, 1.71 V and -40 C"). On
the drawn design it fails there: with the extracted detector, pump, ring and buffers at the 800 MHz
code that the logic stores, the static phase error stays above 100 ps and still grows at the end
of the run. That case has no run record of the project, and it is listed in `signoff/pending`
(item crossings).

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the ring's noise comes from its impulse sensitivity (charge kicks in one
transient) and `.noise` at bias points across the cycle, the other blocks' from `.noise` at their
switching points, and the loop model shapes every source at the trim chosen at that corner. The
reference's own phase noise ahead of the receiver and supply noise are not included. The record
gives the total at each corner, and the share of each source is not in the record.

### Drift monitor

The drift monitor `pll_vmon` flags vctrl below a low trip or above a high trip, each a tap of its
own ratiometric ladder just inside the calibration window, for the logic to sample in the fref
domain. The CI run of 16a609d met every row of the monitor, but its record gives no figure. The
figures below come from the record "Drift monitor offset and hysteresis runs" (vmon bench,
schematic), with no mismatch unless marked, and the worst of every corner at -40 and 105 C. That
record's hysteresis segments are a third of those in the record "Drift monitor runs", and the
comparators, the bias ladder and the filter are unchanged. The comparators' offset misses the
3 mV at three sigma that the tracking window will need.

| Port | Dir | Meaning |
|---|---|---|
| vctrl | in | control voltage, from the filter node, gate load only |
| en | in | 1 runs the monitor, 0 turns it off with both outputs at 0 |
| low | out | 1 while vctrl is below the low trip, full-swing CMOS on vdda |
| high | out | 1 while vctrl is above the high trip, full-swing CMOS on vdda |
| vdda, vssa | supply | the analog supply |

| Figure | Value |
|---|---|
| low trip, vctrl falling | 0.3098 to 0.3116 of vdda, 15.4 to 21.8 mV above vc_lo |
| high trip, vctrl rising | 0.6304 to 0.6317 of vdda, 14.8 to 22.1 mV below vc_hi |
| hysteresis, both outputs | 1.1 to 1.6 mV |
| input offset against the comparator's own tap, mean and three sigma of 20 mismatch samples at tt | 1.9 and 7.8 mV (low), 2.4 and 5.6 mV (high) |
| trips inside the window, three sigma below the mean of 20 mismatch samples at tt | 10.0 mV (low), 9.5 mV (high) |
| supply current, en high | 8.0 to 14.7 uA (10.7 uA at tt) |
| supply current, en low | 2 to 197 nA, leakage |
| load on vctrl | 32 to 34 fF |
| largest step of vctrl at a trip, over the filter's C2 | 0.097 mV |

The comparators are slow beside the loop but fast beside the temperature drift that they watch.
On a 0.1 V/us ramp at tt the outputs switched 12 to 16 mV past the trips, so the trips above were
taken at 1 mV/us. The outputs can pulse for some tens of nanoseconds after en rises, so they are
read only after lock.

## Plots

The plots below were drawn before the ring oscillator and phase buffers were drawn, from the
schematic ring of that time, and have not been made again on the drawn design.

![tuning curves at tt](tuning_tt.png)

Tuning curves of all 16 bands at tt across the pump's window (schematic, `tuning` bench, run on the
commit "README, review table P1 to P7 and run records for the repaired pump and ring, the logic and
the model"). The drawn ring is a different, resized ring and runs at 0.62 to 0.64 of its own bare
schematic (run record "Ring oscillator layout, sign-off of its analog configuration").

![lock transient at tt](lock_tt.png)

Lock transient at tt on transistors: detector-input offset and vctrl from the release of the
detector through the 100 ps reference step at 2.5 us (extracted detector and pump, schematic ring
and buffers, loop bench, run record "Loop rows on the stored codes, K0 = 66").

![step response at tt](step_tt.png)

Response to the 100 ps reference step, transistors beside the model (same run).

![phase noise by source at ss_hot](phase_noise.png)

Phase noise by source at ss_hot, the worst corner for jitter, at 800 MHz (estimate, same run
record).

![detector layout](layout_pll_pfd.png)

![pump layout](layout_pll_cp.png)

![ring oscillator layout](layout_pll_vco.png)

![phase buffer layout](layout_pll_buf.png)

![routed calibration logic](layout_pll_ctrl.png)

Layouts of the detector (18.8 x 11.9 um), the pump (83.2 x 132.5 um), the ring oscillator
(67.0 x 87.8 um) and the phase buffer (6.775 x 10.85 um), drawn in Magic by the scripts under
`layout/`, and the calibration logic routed by the OpenROAD flow (217.3 x 217.3 um, run record
"Calibration logic that holds"). The other blocks are not drawn.

## Integration

`pkg/hebe_strobe.sv` is a behavioural model of the whole IP with the real calibration logic
inside, for the integrators' own benches in Icarus Verilog. README.md, section "Integrator's
model", describes its use, its parameters and what it leaves out. The IP's blocks, benches and
sign-off are described in README.md.

