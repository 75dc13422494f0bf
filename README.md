# Hebe-Strobe

Hebe-Strobe is the clock IP of a DRAM controller PHY on SKY130 at 1.8 V. It is an integer-N
charge-pump PLL that multiplies a 100 MHz reference by N = 5, 6, 7 or 8 and drives eight phases,
45 degrees apart, at 500 to 800 MHz into the PHY's phase mux. A four-stage pseudo-differential ring
gives the eight phases directly, so the quarter-cycle write-strobe shift is two phases from the
command clock. The detector is a full-range TSPC phase-frequency detector, and the pump is a
current-amplifier pump with a standby current, after Lee, Lee and Cho, "A High-Speed, Low-Power
Phase Frequency Detector and Charge-Pump Circuits for High Frequency Phase-Locked Loops"
(IEICE Transactions, Sections 2 to 4).

```
ref_in -> refrx --fref--> pfd --up,dn--> cp --vctrl--> lf --vctrl--> vco --n0..n7--> buf x8 --> ph0..ph7
                           ^              ^ trim[3:0]   ^ preset     ^ band[3:0]          | tap (ph0 only)
                           +--fdiv-- div (n_sel[1:0]) <-------------------------------------+
bias --> cp unit current; res_high_po ladder vc_lo, vc_mid, vc_hi --> lf
```

Every block is a hand-written SPICE subcircuit of kit devices under `ip/`, one block a file, and
`ip/pll_core.spice` joins them. The calibration logic, the loop model and the layouts of the
detector and pump are not built yet. Until the logic exists, the benches set the band, trim and
modulus as levels.

## Getting started

```
make loop CORNER=tt
make test
```

The first command installs the Python packages and runs the closed transistor loop at the typical
corner (about 25 minutes on one thread). The second runs the unit tests and then
`signoff run signoff/pll.toml`, every bench at every corner, which takes about half an hour on
eight cores.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and
the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in
`signoff/pending`, the list of rows and parts that are not met or not built yet.

## Results

Every figure below is from schematic netlists (no layout is drawn yet) and from the last whole CI
run, recorded in `doc/runs/2026-12-21-ci-2.md`. The loop model, the logic and the phase bench are
not built, so their rows are not measured. `signoff/pending` lists them.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lock on transistors | 1 | 1 | 1 | 1 | loop |
| static phase error | at most 100 ps | 43.4 ps | 110.3 ps (missed) | 12.3 ps | loop |
| reference spur | at most -32 dBc | -66.6 dBc | -64.7 dBc | -60.6 dBc | loop |
| power, phase buffers included | at most 12 mW at tt | 3.78 mW | | | loop |
| fastest band at vc_hi, worst of -40 and 105 C | at least 800 MHz | 1143.6 | 918.4 | 1384.1 | bands |
| slowest band at vc_lo, worst of -40 and 105 C | at most 500 MHz | 312.8 | 212.6 | 446.7 | bands |
| least band overlap, worst of -40 and 105 C | at least 10% | 35.0% | 29.3% | 39.4% | bands |
| ring leaves the latched state, -40 and 105 C | 1 | 1 | 1 | 1 | latch |

The static phase error at ss_hot comes from the pump, whose steered nodes leave a net up charge
at zero offset. It stands in `signoff/pending` with its two recorded attempts. The loop deck holds
431 devices, and one loop run took 14 to 16 minutes alone and 21 to 26 minutes inside CI.

![tuning curves](doc/tuning_tt.png)

`doc/tuning_tt.png` is drawn by `doc/plots/tuning.py` from `make tuning` at tt (schematic).
`doc/lock_tt.png` is drawn by `doc/plots/lock.py` from the tt loop of that CI run: the
detector-input offset and vctrl from release through the 100 ps reference step at 1.5 us.

![lock transient](doc/lock_tt.png)

## Blocks

| Cell | Ports | Function |
|---|---|---|
| pll_refrx | in out vdda vssa | two-inverter receiver for the reference after its 50 ohm source |
| pll_bias | en iref_cp vc_lo vc_mid vc_hi vdda vssa | beta multiplier with start-up, unit current sunk from the pump's `iref`, res_high_po ladder at 0.30, 0.47 and 0.64 of vdda |
| pll_pfd | fref fdiv hold up upb dn dnb vdda vssa | full-range TSPC detector with reset device mr1 in each flip-flop and a pseudo-NOR reset; `hold` forces reset |
| pll_cp | up upb dn dnb trim0..trim3 iref vctrl vdda vssa | current-amplifier pump, Icp = I_unit x (trim + 1) |
| pll_lf | vctrl pre_lo pre_mid pre_hi vc_lo vc_mid vc_hi vdda vssa | R1 = 11.9 kohm with C1 = 26.7 pF, C2 = 1.78 pF, preset gates to the ladder |
| pll_vco | vctrl band0..band3 n0..n7 vdda vssa | four-stage pseudo-differential ring, nfet-starved, 4-bit switched MIM bank on every node |
| pll_buf | in out tap vdda vssa | inverting phase buffer with a tap inverter |
| pll_div | clk n_sel0 n_sel1 fdiv vdda vssa | TSPC divide by 5 + n_sel, modulus taken at the terminal count |

The band code rises with frequency, and code 15 has every bank capacitor off. Only ph0's tap drives
the divider, so no phase carries the divider's state-dependent load.

## Benches

| Bench | Cells | Prints |
|---|---|---|
| bands | bias, vco, buf | all 16 bands at the ladder's own vc_lo and vc_hi, vco_top_mhz, vco_bottom_mhz, band_overlap_pct, Kvco, power |
| loop | every leaf | locked, static_phase_error_ps, ref_spur_dbc, power_mw, the preset codes, device count |
| blocks | every leaf | the pump figures of `bench/pump.py` (currents over trim, window and temperature, net idle current, pulse transfer with the real detector) and the detector figures of `bench/detector.py` (reset overlap, detector offset, divider counts and speed, power); the model's rows come later |
| latch | vco, buf | whether the ring leaves its common-mode latched state, at both temperature ends |
| tuning | bias, vco, buf | every band at seven control voltages across the pump window (`make tuning`, not run in CI) |

The `loop` bench searches the band at vc_mid with the detector held, counts the kept band at vc_lo
and vc_hi, and sets `trim + 1 = round(225 / (slope / N))` from that slope in MHz/V, as the
calibration logic will. It finds the control voltage for 800 MHz with one more open-loop run,
presets vctrl 30 mV above it, releases the detector with a 1 ns phase error, steps the reference by
100 ps at 1.5 us and runs 1.5 us more. `locked` is 1 when each of the last 20 reference cycles
holds exactly 8 oscillator cycles and the detector-input offset moves less than 10 ps. The static
phase error is the magnitude of the mean offset over those cycles, and `phase_offset_ps` keeps its
sign. The spur is read from the ph0 edges of the last 40 reference cycles.

Development decks under `bench/dev/` (a behavioural loop around the kit filter, the bias start-up,
pump pulses, detector frequency response) are not signed off. The measurement code in `hebe/` has
its tests under `tests/`.
