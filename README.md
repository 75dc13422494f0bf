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
                           ^              ^ trim[3:0]   ^ pre_*      ^ band[3:0]          | tap (ph0 only)
                           +--fdiv-- div (n_sel[1:0]) <-------------------------------------+
bias --> cp unit current; res_high_po ladder vc_lo, vc_ml, vc_mid, vc_mh, vc_hi --> lf
pll_ctrl (SystemVerilog, on fref): start-up, band search, pump trim, lock and loss of lock, rate register
```

Every block is a hand-written SPICE subcircuit of kit devices under `ip/`, one block a file, and
`ip/pll_core.spice` joins them. The detector, the pump, the ring oscillator and the phase buffer are drawn in Magic from
the kit's device generators by one Tcl script each under `layout/`, and every bench that holds them simulates their
extracted netlists. The calibration logic is `rtl/pll_ctrl.sv`, and the loop model is the Python
package `model/`.

## Getting started

```
make loop CORNER=tt
make test
```

The first command installs the Python packages and runs the closed transistor loop at the typical
corner (19.5 minutes from a fresh clone beside other runs, `doc/runs/2026-12-24-loop-quiet-start.md`). The second runs the unit tests, draws the four
layouts (`make layout`, into `build/layout/`) and then runs `signoff run` on every configuration in
`signoff/`: `pll.toml` (every bench at every corner and its planted faults), `pfd.toml`, `cp.toml`,
`vco.toml` and `buf.toml` (DRC, LVS, extraction and one row of each drawn block). The whole took 54 minutes on
eight cores in the CI run of 27813a1 (`doc/runs/2026-12-25-ci-18.md`), and 75 minutes with the same
circuits in the CI run of c909ef3, whose bands and loop benches ran about twice as long
(`doc/runs/2026-12-25-ci-19.md`).

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` with
Yosys and OpenROAD, and Icarus Verilog 13 on PATH. cocotb comes from PyPI through
`requirements.txt`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item stands in `signoff/pending`, the list of rows and
parts that are not met or not built yet.

## Results

Every figure below comes from the CI run of 2e7cd62 (`doc/runs/2026-12-24-ci-17.md`), a clean
clone's `.ci/run`, which exited 0 with every failed item listed in `signoff/pending`. The CI run of
27813a1 (`doc/runs/2026-12-25-ci-18.md`), after the drift monitor's hysteresis was cut, gave the
same figures for every row that both runs hold except the monitor's, whose rows below name it. The detector,
pump, ring oscillator and phase buffers are their extracted layouts and the other blocks their
schematics, and model figures are from the loop model with its parameters from the blocks bench at
the same corner, on the same netlists. The least margin is the distance of the worst figure from
its limit, at the corner given, and margins of percentages are in percentage points.

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source, bench |
|---|---|---|---|---|---|---|
| lock on transistors | 1 | 1 | 1 | 1 | met | extracted, loop |
| static phase error | at most 100 ps | 20.32 ps | 52.33 ps | 2.86 ps | 47.67 ps (ss_hot) | extracted, loop |
| reference spur | at most -32 dBc | -74.27 dBc | -75.73 dBc | -66.46 dBc | 34.46 dB (ff_cold) | extracted, loop |
| power, phase buffers and drift monitor included | at most 12 mW at tt | 7.29 mW | | | 4.71 mW (tt) | extracted, loop |
| model against transistors, 100 ps step | at most 20% | 7.53% | 5.34% | 4.47% | 12.47 points (tt) | extracted and model, loop |
| fastest band at vc_hi, worst of -40 and 105 C | at least 800 MHz | 1011.80 MHz | 813.10 MHz | 1174.39 MHz | 13.10 MHz (ss_hot, -40 C) | extracted, bands |
| slowest band at vc_lo, worst of -40 and 105 C | at most 500 MHz | 271.54 MHz | 193.93 MHz | 401.38 MHz | 98.62 MHz (ff_cold, -40 C) | extracted, bands |
| least band overlap, worst of -40 and 105 C | at least 10% | 54.19% | 53.44% | 51.08% | 41.08 points (ff_cold, -40 C) | extracted, bands |
| phase spacing, no mismatch | at most 8 ps | 2.376 ps | 3.356 ps | 1.347 ps | 4.644 ps (ss_hot) | extracted, phases |
| phase spacing, 20 mismatch samples | at most 8 ps | 2.539 to 6.516 ps | | | 1.484 ps (tt) | extracted, phases |
| closed-loop bandwidth, every stored code of every rate | 2 to 5 MHz | 3.04 to 4.34 MHz | 2.80 to 4.53 MHz | 2.47 to 4.55 MHz | 0.45 MHz (ff_cold) | model, blocks |
| phase margin, every stored code | at least 50 deg | 53.81 deg | 50.12 deg | 53.28 deg | 0.12 deg (ss_hot) | model, blocks |
| relock 500 to 800 MHz, every pair of stored codes | at most 4 us | 1.76 us | 2.36 us | 1.33 us | 1.64 us (ss_hot) | model, blocks |
| integrated random jitter, 100 kHz to 50 MHz (estimate) | at most 10 ps (stretch 7 ps) | 2.727 ps | 3.058 ps | 2.629 ps | 6.942 ps, stretch 3.942 ps (ss_hot) | estimate from .noise and impulse sensitivity, model, blocks |
| logic bench failures, unknown outputs after reset (36 cases) | 0, 0 | 0, 0 | | | met | Icarus, logic |
| logic setup slack (slow), hold slack (fast), routing and antenna violations | at least 0 ns, 0 ns, 0 | 0.1872 ns, 0.0867 ns, 0 | | | 0.0867 ns (hold) | OpenROAD flow, flow |

The project's own rows, at every corner and at -40 and 105 C where marked. The last four are the
rows of the drawn blocks' own configurations.

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source, bench |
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
| drift monitor trips inside the window, mean less three sigma of 20 samples | at least 0 mV | 9.48 mV | | | 9.48 mV (tt, high trip) | schematic, vmon, CI run of 27813a1 |
| drift monitor kick on vctrl (-40, 105 C) | at most 0.1 mV | 0.053 mV | 0.097 mV | 0.032 mV | 0.003 mV (ss_hot, 105 C) | schematic, vmon, CI run of 27813a1 |
| drift monitor current, en high and en low (-40, 105 C) | at most 20 uA, 500 nA | 11.26 uA, 31.9 nA | 8.65 uA, 8.6 nA | 14.69 uA, 196.5 nA | 5.31 uA (ff_cold, -40 C), 303.5 nA (ff_cold, 105 C) | schematic, vmon |
| detector reset overlap | 100 to 400 ps | 245.3 ps | 309.5 ps | 197.2 ps | 90.5 ps (ss_hot) | extracted, overlap, `signoff/pfd.toml` |
| pump up against down current at vc_mid | at most 8% | 5.35% | 5.02% | 5.67% | 2.33 points (ff_cold) | extracted, match, `signoff/cp.toml` |
| ring in band 15 at vc_hi (-40, 105 C) | at least 800 MHz | 1012.96 MHz | 813.90 MHz | 1175.66 MHz | 13.90 MHz (ss_hot, -40 C) | extracted ring with schematic buffers, top, `signoff/vco.toml` |
| phase buffer rising against falling delay | at most 2 ps | 0.63 ps | 3.82 ps (missed) | 1.14 ps | -1.82 ps (ss_hot) | extracted, match, `signoff/buf.toml` |

The loop ran the stored 800 MHz code with the least pump current: band 13 trim 4 at tt, band 15
trim 4 at ss_hot and band 10 trim 3 at ff_cold, and it settled before the reference step at every
corner. The loop bench took 14.1 to 16.0 minutes a corner beside the other runs, against its limit
of 60 (`doc/runs/2026-12-24-ci-17.md`).

The drawn ring runs at 0.62 to 0.64 of its bare schematic (`doc/runs/2026-12-23-vco-layout.md`), so
its devices were doubled and its bank enlarged. The phase buffer is two stages whose first stage
(5.6/3 um) is the only load on its ring node (`doc/runs/2026-12-24-buf-match.md`). Its size is set by
the phases' spread under mismatch against the top band, which reaches 813.1 MHz at ss, 1.71 V,
-40 C, 1.6% above its limit (`doc/failures/buf-taper-spacing.md`). The buffer's rising against
falling delay is 0.63, 3.82 and 1.14 ps at tt, ss_hot and ff_cold on its match deck, whose ring
stage follows the drawn ring at the stored codes, so it misses 2 ps at ss_hot
(`doc/runs/2026-12-24-buf-match-deck.md`). Outside CI, the 20 mismatch samples of the phase
spacing at ss_hot give 3.08 to 8.43 ps, one sample over 8 ps
(`doc/runs/2026-12-24-phases-ss-mismatch.md`), and at ss, 1.71 V, -40 C one sample of the same
seeds also exceeds 8 ps, so the row fails at ss at both temperature ends (listed in
`signoff/pending`; no run record of the project holds the -40 C case). The gain is counted on the
side of vc_mid where the chosen band locks (`doc/runs/2026-12-24-gain-side.md`), and K0 = 84 was chosen on the parameter
files of this buffer (`doc/runs/2026-12-24-k0-wide-buffer.md`). The loop bench runs at 12.5 ps
(`doc/runs/2026-12-24-loop-step.md`). The temperature-drift rows, the band hold at ff_cold and the
pump's zero offset at ss, 1.71 V, -40 C are missed and listed in `signoff/pending`.

![lock transient](doc/lock_tt.png)

`doc/lock_tt.png` is drawn by `doc/plots/lock.py` and `doc/step_tt.png` by `doc/plots/step.py`,
both from the tt loop run of `doc/runs/2026-12-22-stored-codes-loop.md` on the schematic ring, before the ring and buffers were drawn: the detector-input offset and vctrl from release
through the 100 ps reference step at 2.5 us, and the step response of the transistors beside the model's.

![step response](doc/step_tt.png)

![tuning curves](doc/tuning_tt.png)

`doc/tuning_tt.png` is drawn by `doc/plots/tuning.py` from the `tuning` bench at tt (schematic),
run on commit "README, review table P1 to P7 and run records for the repaired pump and ring, the
logic and the model", with the bank's hold devices in place. It predates the 3 um buffer nfet,
which lowers every curve by about 3%.

## Layout

| Cell | Script | Size | Devices | Checks |
|---|---|---|---|---|
| pll_pfd | layout/pll_pfd.tcl | 18.8 x 11.9 um | 26 | Magic and KLayout DRC clean, Netgen LVS match, `signoff/pfd.toml` |
| pll_cp | layout/pll_cp.tcl | 83.2 x 132.5 um | 73 and 12 shorted dummies | Magic and KLayout DRC clean, Netgen LVS match, `signoff/cp.toml` |
| pll_vco | layout/pll_vco.tcl | 67.0 x 87.8 um | 145 | Magic and KLayout DRC clean, Netgen LVS match, `signoff/vco.toml` |
| pll_buf | layout/pll_buf.tcl | 6.775 x 10.85 um | 10 | Magic and KLayout DRC clean, Netgen LVS match, eight cells abutted DRC clean, `signoff/buf.toml` |

The detector's divider flip-flop is the mirror image of its reference flip-flop about the centre
line, where the reset gate sits, so fref and fdiv see the same wiring and up and dn leave with equal
lengths. The pump's unit legs are interdigitated about the reference with dummies at the row ends,
the mirror pairs are interleaved between dummies, and vctrl is one 13 fF track between the two
mirrors with no switch line beside it. Its steered nodes carry 13 to 29 fF and its mirror inputs
about 40 fF of wire. The ring oscillator is drawn as eight identical stage columns at a 7 um
pitch. Its eight nodes run on metal2 tracks between two grounded shield tracks, and every drain and
gate stub crosses the whole bundle, so each node carries 55.8 to 56.9 fF of wire. Each column stacks
its node's four bank capacitors with their switches and holds beside them, and the band decode sits
at the left end. The phase buffer is five columns of one row (two output fingers, two first-stage
fingers, then the tap stage) with rails, wells and taps across its width, so eight cells abut on one
pitch, and its ring-node input carries 1.46 fF of wire. The GDS is built by `make layout` and never committed. The pictures are drawn
from it by `doc/plots/layout.py` through `$PYTHON_EXE`.

![detector layout](doc/layout_pll_pfd.png)

![pump layout](doc/layout_pll_cp.png)

![ring oscillator layout](doc/layout_pll_vco.png)

![phase buffer layout](doc/layout_pll_buf.png)

## Blocks

| Cell | Ports | Function |
|---|---|---|
| pll_refrx | in out vdda vssa | two-inverter receiver for the reference after its 50 ohm source |
| pll_bias | en iref_cp vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa | beta multiplier with start-up, unit current sunk from the pump's `iref`, res_high_po ladder at 0.30, 0.42, 0.47, 0.52 and 0.64 of vdda |
| pll_pfd | fref fdiv hold up upb dn dnb vdda vssa | full-range TSPC detector with reset device mr1 in each flip-flop and a pseudo-NOR reset; `hold` forces reset |
| pll_cp | up upb dn dnb trim0..trim3 iref vctrl vdda vssa | current-amplifier pump, Icp = I_unit x (trim + 1); up current from repeated 4 um nfet legs into the pfet mirror input, down current from repeated 4 um pfet legs into the nfet mirror input, both inputs kept on by the standby |
| pll_lf | vctrl pre_lo pre_ml pre_mid pre_mh pre_hi vc_lo vc_ml vc_mid vc_mh vc_hi vdda vssa | R1 = 11.9 kohm with C1 = 26.7 pF, C2 = 1.78 pF; lvt preset gates from the zero node to the ladder taps |
| pll_vco | vctrl band0..band3 n0..n7 vdda vssa | four-stage pseudo-differential ring, nfet-starved, 4-bit switched MIM bank on every node; a hold nfet across each bank capacitor keeps an off bottom plate at its node's mean |
| pll_buf | in out tap vdda vssa | phase buffer of two inverters (pfet/nfet 5.6/3 um, then 6.2/2.8 um with hvt pfets), so out follows in; the tap inverter (0.84/0.42 um) is driven from the first stage, so the tap follows in as well |
| pll_div | clk n_sel0 n_sel1 fdiv vdda vssa | TSPC divide by 5 + n_sel, modulus taken at the terminal count |
| pll_vmon | vctrl en low high vdda vssa | drift monitor: two comparators against taps of its own 360 kohm res_high_po ladder, asserting trips at 0.310 and 0.631 of vdda (15 to 22 mV inside vc_lo and vc_hi), 1.5 mV of hysteresis switched in the ladder, 8 to 15 uA, both outputs 0 with en low |

The band code rises with frequency, and code 15 has every bank capacitor off. Only ph0's tap drives
the divider, and every ring node sees only the first stage of its buffer, which also drives the
tap, so every node carries the same load.

## Calibration logic

`rtl/pll_ctrl.sv` is clocked by fref. Only a free-running 10-bit Gray counter and a watchdog run on
fdiv.

| Port | Dir | Meaning |
|---|---|---|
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
|---|---|---|
| cfg_rate[1:0] | 3 | 0: N = 5 (500 MHz), 1: N = 6 (600 MHz), 2: N = 7 (700 MHz), 3: N = 8 (800 MHz) |

After reset the bias settles for 200 cycles. Then each rate is calibrated in turn. The band is
found by a 4-step successive approximation at vc_mid with 64-cycle windows (a bit is kept when the
window counts at most 64 fdiv edges). The code above is then counted at vc_ml and kept when it
counts at most 64 there, so that the loop settles between vc_ml and vc_mid, below the flat top of
the tuning curve where the oscillator gain falls. The kept band must hold the target between its
vc_lo and vc_hi counts, or else the other one is tried.
A rate that neither band reaches sets its cal_fail bit. The gain is counted over 512 cycles on the
side of vc_mid where the chosen band locks. The band is counted at vc_mid first. A count above 512
means it runs faster than the target there and locks below vc_mid, so vc_ml is counted next and
`dcount = mid - ml`, otherwise vc_mh is counted and `dcount = mh - mid`. Then
`trim + 1 = round(84 / dcount)`, saturated to 1..16. Every preset waits 70
cycles before its count. Every count is taken as two contiguous halves of its window and kept only
when they agree within one edge, so a pause of the reference inside a window is caught. A count
that disagrees four times fails the rate, and a stopped reference seen by the fdiv watchdog
restarts the count. The four rates take about 8,630 cycles (86.3 us) with the loop model, after
which the programmed rate is loaded under hold with vctrl preset to vc_mid and then released.

lock is flagged at the end of the eighth 32-cycle window after release when the last four were
clean, 3.28 us after a write. That covers the slowest settling of the detector-input phase to
20 ps in the loop model over every rate change, 2.64 us at ss, 1.71 V and -40 C, 2.39 us at
ss_hot, and less at tt and ff_cold (`doc/runs/2026-12-24-logic-v2.md`). The hot end of ff has no
parameter file and is not judged. A slip in lock drops lock, which then returns only after ten
clean windows (3.2 us), so that it covers the same settling.
Slips count towards lol only in lock, and a slip ages out after 16 clean windows. A release that
brings no lock within 32 windows (10.24 us) sets lol. A write during calibration is held until
calibration ends. A write to a rate that failed calibration, lost lock by slips or the timeout,
or was made stale by the monitor searches that rate again (about 21 us). Other writes reload the
stored codes under hold and restart acquisition. After start-up a search starts only on a
write. When the reference returns after the watchdog tripped, the stored codes of the rate in use
are reloaded under hold, even where that rate is stale or failed, and lol stays set. A stopped
reference makes no rate stale, and a stale rate is searched at its next write. The monitor inputs are
synchronised, sampled only in lock and must hold for 16 samples in a row before they trip.
Slips are counted from the Gray count, which the fref domain captures on the falling fref edge,
half a period from the locked fdiv edge. The register must be written from logic clocked by fref,
and the flow's constraints hold that path.

The calibration logic goes through the kit's stock OpenROAD flow, platform sky130hd, by
`bench/flow.py` with the settings in `flow/`, and this is the `flow` bench of `signoff/pll.toml`
(`make flow`, about 5 minutes on two threads). It is timed at the slow corner (ss, 100 C, 1.60 V)
and the fast corner (ff, -40 C, 1.95 V) with a 5% derate, with fref at 10 ns and fdiv at 3.0 ns,
its fastest rate during calibration. After the floorplan, OpenROAD resynthesises the cones that
fail at the slow corner, and the bench proves the routed netlist equal to the synthesized one
register by register. On the present logic the routed block holds 2,407 cells with 0.1872 ns of
setup slack, 0.0867 ns of hold slack and no routing or antenna violation, and 304 registers and
outputs proven equal to synthesis (`doc/runs/2026-12-24-logic-v2.md`; the flow's settings and
trials are in `doc/runs/2026-12-22-flow.md`).
The routed block has not been through the kit's DRC deck or LVS. `lock` and `lol` carry the
fdiv-domain watchdog flag through gates, so a reader in another clock domain must synchronise them.

## Loop model

`model/` is an edge-by-edge loop: the oscillator phase is integrated from the band's measured
tuning curve, the detector and pump act on the fref and fdiv edges with the measured unit
currents, idle current, pulse gain, reset overlap, zero offset and the pump's charge delay, and the
filter advances by its exact state equations between events, or through each tap's measured preset
gate by numerical integration. `model/calibration.py` mirrors the logic's search and trim,
and `model/analysis.py` gives the bandwidth, margin (5 ns sampling delay and the pump delay included) and relock.
The blocks bench writes the parameter file of its corner, and `make params CORNER=...` copies it
to `model/params/`, where the files for tt, ss_hot and ff_cold are committed as generated. An
integrator can run the model on other values from such a file. `doc/model.md` is its reference.
The blocks bench also gives the model the noise of every block (`bench/noise.py`, `bench/pumpnoise.py`), and `model/noise.py` shapes it into the estimated random jitter; see "Noise" in `doc/model.md`.

## Integrator's model

`pkg/hebe_strobe.sv` is a behavioural model of the whole IP for the integrators' own benches. It
holds the real calibration logic, `rtl/pll_ctrl.sv`, included from `rtl/` and not copied, and a
phase-domain model of the analog blocks that follows the loop model edge by edge. The detector and
pump act on the fref and fdiv edges with the corner's unit currents, idle current, pulse gain,
reset overlap and zero offset. The filter advances by its exact response to a constant pump current
over each piece between events, and by trapezoidal steps of at most 0.25 ns while a preset gate is
on. The oscillator phase is integrated from the band's tuning curve over pieces of at most a
sixteenth of a cycle, the divider takes its modulus at the terminal count, and the eight
phases are cut from the oscillator phase, so ph(k) lags ph0 by k x 45 degrees. The model runs in
Icarus Verilog 13 and is not synthesisable.

The corner's figures come from a generated include, `pkg/hebe_strobe_tt.svh`, which
`pkg/generate.py` makes from `model/params/tt.toml`. Each band's curve is held as the same
monotonic cubic pieces through the measured points that the loop model uses, continued as straight
lines outside them. The generator checks the pieces against the loop model's curve before it
writes the file. It writes `pkg/tb_hebe_strobe_tt.svh` for the example testbench too, from the
start-up figures in `tests/cases/startup.toml`. `tests/test_package.py` fails when either include
differs from what the generator makes from the committed files.

### Use

```
iverilog -g2012 -Wall -Wno-timescale -I pkg -I rtl -o sim.vvp pkg/hebe_strobe.sv my_bench.sv
vvp -n sim.vvp
```

`pll_ctrl` carries no timescale of its own, so it takes the package's 1 ns / 1 fs, and the
timescale warning class is turned off for that reason. Icarus prints no other warning for the
package. The model of another corner is made with `python3 pkg/generate.py ss_hot --out DIR` and
compiled with `-I DIR -DHEBE_STROBE_PARAMS=\"hebe_strobe_ss_hot.svh\"`, and the testbench then
takes `-DHEBE_STROBE_TABLE=\"tb_hebe_strobe_ss_hot.svh\"`.

| Port | Dir | Meaning |
|---|---|---|
| ref_in | in | 100 MHz reference |
| rst_n | in | active-low reset of the logic, asynchronous |
| cfg_we, cfg_rate[1:0] | in | rate write, sampled on the rising ref_in edge (0 to 3 for 500 to 800 MHz) |
| ph[7:0] | out | ph0 to ph7 of the core, 45 degrees apart in that order, 50% duty |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failed for the rate in use |
| drift | out | sticky drift flag of the monitor, modelled as two ideal comparators of the model's vctrl at `VMON_LOW_V` and `VMON_HIGH_V` of the include |
| band[3:0], trim[3:0] | out | codes in use, for observation |

| Parameter, define or plusarg | Default | Meaning |
|---|---|---|
| `HEBE_STROBE_PARAMS` (define) | `"hebe_strobe_tt.svh"` | include with the corner's figures |
| `BAND_SCALE` (parameter) | 1.0 | test hook of the model, every band's frequency scaled |
| `+hebe_strobe_band_scale=X` | none | the same hook at run time, over the parameter |

The band scale is a test hook of the model and not of the IP. It makes a rate unreachable so that
cal_fail can be seen. The rate must lie beyond the band's reach up to the supply, because the curves
continue as straight lines past vc_hi + 50 mV and the logic releases the loop at a failed rate too.
At tt a scale of 0.65 leaves 800 MHz out of reach and 500 to 700 MHz calibrated. At 0.68 the bracket
at vc_hi still failed, but the loop reached 800 MHz with vctrl near the supply and lock was asserted
beside cal_fail.

### Timing at tt

The start-up figures come from `tests/cases/startup.toml`, which `make startup` writes with
`tests/logic/startup.py` from the start-up cases of the register-level logic closed around the loop
model on the committed parameter files. `pkg/generate.py` makes the testbench's include,
`pkg/tb_hebe_strobe_tt.svh`, from the same file. The figures below are its tt section, in
reference cycles of 10 ns.

| Figure | Cycles | Time |
|---|---|---|
| reset release to lock at 800 MHz | 8960 | 89.60 us |
| reset release to the end of calibration | 8632 | 86.32 us |
| calibration of 500, 600, 700 and 800 MHz | 2106, 2109, 2106 and 2109 | 21.06 to 21.09 us |
| write to lock, every rate change | 328 | 3.28 us |
| stored band and trim, 500 to 800 MHz | 8 and 2, 10 and 5, 12 and 2, 13 and 5 | |

The testbench accepts the package model's times within 2 cycles for each calibration and within 34
cycles (one 32-cycle window and two) for lock. Every window reads one edge more or less with the
phase at its start, so the package model can store another code than the table where a count lies
near a step (at tt, band 10 trim 4 against trim 5 at 600 MHz). The testbench accepts every code
that the model's calibration can store at that rate, and runs at tt only.

### Example testbench

`pkg/tb_hebe_strobe.sv` resets the model, writes 500, 600, 700 and 800 MHz in turn, waits for lock
after each write, and checks the flags, the codes and the times against the table, ph0 within 0.1%
of the rate and every phase spacing within 1 ps of the period over 8. With
`+hebe_strobe_band_scale=0.65 +expect_cal_fail=8` it checks that cal_fail is set and lock stays low
at 800 MHz while the other rates lock. It ends with a recovery case: every band is slowed a little
each cycle at 800 MHz, as a warming die would, until drift and then lol are set, and one write must
search 800 MHz again and lock (band 14 trim 3 in place of band 13, 2,436 cycles after the write).
It ends with `PASS tb_hebe_strobe` or `FAIL tb_hebe_strobe`
and `$fatal` on failure, and `tests/test_package.py` runs both cases in CI (about 30 s).

### What the model leaves out

- Noise of every kind: the phases carry no jitter and no reference spur.
- The supply and temperature: one corner's file at its own supply, no drift within a run, and no
  power.
- Mismatch and buffer delays: the phases are exactly 45 degrees apart, where the transistor
  phases spread under mismatch (the mismatch row of the results), and the phase of ph0 against
  ref_in is only as good as the divider delay and zero offset of the file.
- The dynamics of the blocks below the detector edge: pump current steps at once with no
  settling and without the loop model's charge delay, the bias is ready at once and en only gates
  the pump, the ring starts at once at its band's frequency, and a band change takes effect at once.
- The measured preset gates: the package presets through one time constant, `preset_tau_s`, which
  at ss, 1.71 V and -40 C departs from the filter's preset by up to 16.8 mV rms.
- The ring's common-mode latch, the bank's drift and the band hold over temperature.
- Gate-level timing of the logic, which runs as RTL.

## Benches

| Bench | Cells | Prints |
|---|---|---|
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

The `loop` bench calibrates as the logic does, from open-loop runs with the detector held: the
band search at vc_mid, the bracket at vc_lo and vc_hi, and the trim from the gain counts beside
the lock point. It reads every count both ways, as the logic's windows can, and runs the stored
code with the least pump current. It finds the control voltage for 800 MHz with two secant runs
and measures the pump's unit currents, its pulse transfer at that trim and the filter. From these
the loop model gives the start: vctrl at the secant's lock point, the filter's zero node a few
millivolts away, and the first reference edge 300 ps after the model's settled offset, so that the
phase error settles at the loop bandwidth with no slow tail near the filter zero
(`model.compare.quiet_start`). The detector is released at 30 ns, the reference steps by 100 ps at
1.15 us, and the run ends 0.7 us later, 1.85 us of closed loop where the start from a 1 ns error
and a 30 mV preset took 3.6 us (`doc/runs/2026-12-24-loop-quiet-start.md`). The open-loop runs at
the taps of the band that the search settles on go four at a time. Every run of the bench takes at
most 12.5 ps steps.

The settled figures come from the cycles before the step. `settled_before_step` is 1 when the
last 20 of them are locked and the offset drifts less than 2 ps across them. The static phase
error is the magnitude of the mean offset over those 20 cycles (`phase_offset_ps` keeps its sign),
the spur is read from the ph0 edges of the 40 cycles before the step, and the power over the last
20. `locked` is 1 when each of the last 20 reference cycles of the run holds exactly 8 oscillator
cycles and the offset moves less than 10 ps. The end of the run lies in the step's slow tail (4 to
10 ps from the final offset in the model), so it is judged for lock only and its offset is printed
as `phase_offset_end_ps`. For `model_error_pct` the bench builds the model from the measured pump,
pulse transfer, filter and the band's seven measured curve points, and compares the two step
responses, each from its own settled offset. The comparison runs only when `settled_before_step`
is 1. The transistor figures are printed before that comparison, so a comparison that cannot run
leaves only `model_error_pct` out. At a 25 ps step the loop wandered across a 5 to 10 ps band of
offsets at tt and ff_cold, which 12.5 ps removes (`doc/failures/loop-hunting-tt.md`,
`doc/runs/2026-12-24-loop-step.md`).

`make loop-package` runs the same bench at tt with the supply through 0.5 ohm and 1 nH and 100 pF
of MIM decoupling on vdda (bench `loop_package`, not run in CI), and both print
`period_spread_rms_ps`, the rms spread of the ring's periods over the 40 settled cycles. In a
noiseless run that spread is the pump's and the supply's periodic pattern, not random jitter.

Development decks under `bench/dev/` (a behavioural loop around the kit filter, the bias start-up,
pump pulses, detector frequency response) are not signed off. The measurement code in `hebe/` has
its tests under `tests/`.

## Planted faults

Each is a patch that signoff applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/pump_output_narrow.patch | pump output mirror at a quarter of its width in the schematic | LVS of pll_cp (`signoff/cp.toml`); in `signoff/pll.toml` it aims at loop_bandwidth and is a listed miss, since every bench there simulates the drawn pump |
| tests/faults/filter_r1_short.patch | filter resistor drawn a quarter of its length | loop_bandwidth (model) |
| tests/faults/band_bank_swap.patch | capacitor sizes of bank bits 1 and 2 swapped | band_overlap |
| tests/faults/band_search_inverted.patch | band search comparison inverted | logic_bench |
| tests/faults/pfd_dnb_via_open.patch | the via from the dnb output to its pin left out of the detector's script | LVS of pll_pfd |
