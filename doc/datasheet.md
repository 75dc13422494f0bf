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
| lock | out | phase settled: eight 32-cycle windows from the release of the detector, the last four without a slip; low while cal_fail is set or the reference is stopped |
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
2.24 us at ss, 1.71 V and -40 C) with 0.86 us to spare. Where lock has not come 32 windows
(10.24 us) after the release, lol is set.

The times below come from the loop model with the register-level logic at each corner (run record
"Calibration logic that holds", `make startup`). They are model figures in reference cycles of 10 ns.

| Event | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias settling | 2.02 us | 2.02 us | 2.02 us |
| calibration of each rate | 21.06 us | 19.72 to 21.06 us | 21.06 to 21.08 us |
| reset release to the end of calibration | 86.26 us | 84.92 us | 86.30 us |
| reset release to lock at 800 MHz (cold start) | 89.54 us | 88.20 us | 89.58 us |
| register write to lock flag, any rate change | 3.28 us | 3.28 us | 3.28 us |
| register write to phase within 20 ps, slowest change | 1.93 us (500 to 700 MHz) | 2.42 us (500 to 800 MHz) | 1.79 us (800 to 500 MHz) |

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

The ring oscillator and phase buffers are now drawn, and every bench simulates their extraction. The
tables of this section come from runs A to E, made on their schematics before they were drawn, and
have not been made again. The figures of the drawn design, with the two-stage phase buffer and
K0 = 84, are in the README's results from the CI run of 16a609d (record "CI run of 16a609d"), and
the rows it misses are in `signoff/pending`.

The specification asks every row to hold from -40 to 105 C. The corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 105 C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 C, low
resistors and capacitors). Rows with two temperatures were run at -40 and 105 C at each corner's
process and supply, and the worse figure is given. The source column says where each figure comes
from: "extracted" where the detector and pump are their netlists extracted from layout and the
other blocks schematics, "schematic" where every block in the bench is a schematic, and "model"
where the loop model computes the figure from parameters that the blocks bench measured on the
extracted pair and the schematics at the same corner.

The runs are named by their records:

| Run | Record | Commit |
|---|---|---|
| A | "CI run of 1090b7d", `.ci/run` on a clean clone | 1090b7d |
| B | "Loop rows on the stored codes, K0 = 66": blocks, loop, bandhold, logic and flow benches at each corner | 7af56b9 to 79ccc4e, as the record gives |
| C | "Zero offset of the drawn detector and pump at low trim", pump bench at -40 and 105 C | 4bb4c7b |
| D | "Calibration logic that holds": logic bench, start-up table, package testbench and flow on the present logic | 7d42304 to b8fcf3c, as the record gives |
| E | "CI run of 73f3776", `.ci/run` on a clean clone, with the drift monitor in the core | 73f3776 |

The CI run of 73f3776 (run E) ran every bench of these tables again with the drift monitor in the
core and the cheaper phases, drift, pump and detector decks. It gave the figures of runs A and B
to the digits shown, except the rows marked E, which moved with the monitor's load and the
phases bench's secant steps by the amounts shown. The model's rows are judged on every
code that the logic can store, and the worst is given. "Least margin" is the distance of the worst
figure from its limit.

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source | Run |
|---|---|---|---|---|---|---|---|
| fastest band at vc_hi | at least 800 MHz | 1060.0 MHz | 854.1 MHz | 1279.9 MHz | 54.1 MHz | schematic | A |
| slowest band at vc_lo | at most 500 MHz | 306.3 MHz | 208.8 MHz | 436.2 MHz | 63.8 MHz | schematic | A |
| least overlap of adjacent bands | at least 10% | 41.8% | 35.6% | 46.7% | 25.6 points | schematic | A |
| lock on transistors at 800 MHz | 1 | 1 | 1 | 1 | met | extracted | B |
| static phase error, no trim | at most 100 ps | 43.8 ps | 45.9 ps | 18.3 ps | 54.1 ps | extracted | E |
| reference spur at 800 MHz | at most -32 dBc | -70.8 dBc | -74.9 dBc | -66.6 dBc | 34.6 dB | extracted | E |
| power at 800 MHz, buffers and drift monitor included | at most 12 mW at tt | 3.67 mW | | | 8.33 mW | extracted | E |
| model against transistors on a 100 ps step | at most 20% | 15.7% | 13.4% | 8.6% | 4.3 points | extracted and model | E |
| phase spacing at 800 MHz, no mismatch | at most 8 ps | 0.009 ps | 0.013 ps | 0.011 ps | 7.99 ps | schematic | E |
| phase spacing, 20 mismatch samples | at most 8 ps | 7.27 ps | | | 0.73 ps | schematic | E |
| bandwidth, every stored code of every rate | 2 to 5 MHz | 2.24 to 4.35 MHz | 2.09 to 3.72 MHz | 2.34 to 4.18 MHz | 0.09 MHz | model | B |
| phase margin, every stored code | at least 50 deg | 53.0 | 52.9 | 52.8 | 2.8 deg | model | B |
| integrated random jitter, 100 kHz to 50 MHz, 800 MHz (estimate) | at most 10 ps | 3.55 ps | 4.63 ps | 3.02 ps | 5.37 ps | model on simulated sensitivities and device noise | B |
| integrated random jitter, stretch (estimate) | at most 7 ps | 3.55 ps | 4.63 ps | 3.02 ps | 2.37 ps | as above | B |
| settling after 500 to 800 MHz, to 20 ps, every pair of stored codes | at most 4 us | 1.77 us | 2.52 us | 1.94 us | 1.48 us | model | B |
| logic bench failures, unknown outputs after reset, 32 cases | 0, 0 | 0, 0 | | | met | Icarus, register level | D |
| setup slack (slow), hold slack (fast) with 5% derate | at least 0 ns | 0.270 ns, 0.214 ns | | | 0.214 ns | OpenROAD flow, routed | D |
| routing and antenna violations | 0 | 0 | | | met | OpenROAD flow, routed | D |

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source | Run |
|---|---|---|---|---|---|---|---|
| ring leaves its latched state | 1 | 1 | 1 | 1 | met | schematic | A |
| bank drift, 100 ns to 3 us | at most 0.05% | 0.0006% | 0.0003% | 0.0000% | 0.049 points | schematic | A |
| preset settling from the opposite tap | at most 490 ns | 337.5 ns | 430.0 ns | 258.3 ns | 60 ns | schematic | A |
| pump charge settling after 600 ps | at most 3 cycles | 2 | 2 | 1 | 1 cycle | extracted | B |
| stored codes with cal_fail where the nominal calibration passes | 0 | 0 | 0 | 0 | met | model | B |
| band kept from one temperature end reaches each rate at the other, every stored code | at least 0% | 1.24% | 6.07% | -1.39% (unmet) | -1.39 points | schematic | B |
| bandwidth at the other temperature end, every stored code | 2 to 5 MHz | 1.16 to 6.90 MHz (unmet) | 1.55 to 4.84 MHz (unmet) | 1.44 to 6.57 MHz (unmet) | -1.90 MHz | schematic and model | B |
| phase margin at the other temperature end, every stored code | at least 50 deg | 45.1 (unmet) | 49.3 (unmet) | 47.6 (unmet) | -4.9 deg | schematic and model | B |
| pump zero offset at the lowest storable trim, worst of -40 and 105 C | at most 100 ps | 24.7 ps | 211.6 ps (unmet, at -40 C) | 14.7 ps | -111.6 ps | extracted | C |
| detector reset overlap | 100 to 400 ps | 245 ps | 310 ps | 197 ps | 90 ps | extracted | A |
| pump up against down current at vc_mid | at most 8% | 5.35% | 5.02% | 5.67% | 2.33 points | extracted | A |

Band hold is unmet at ff_cold, where the ring slows by 7.7% from -40 to 105 C and its tuning
curve is flat above vc_mid. A band chosen at -40 C misses 800 MHz at 105 C by 1.39% and 700 MHz
by 0.59%, so at this corner a part calibrated at -40 C cannot hold 700 or 800 MHz at 105 C until a
reset calibrates it again. The same flat top moves the gain at the lock point up to four times
between the two temperature ends, so the loop's bandwidth and margin leave their limits when the
die drifts after calibration at every corner. The ring attempts (run records "Band codes held
across temperature", "Ring with a linear tuning curve: attempts" and the second round) met no set of
rows together.

The pump's zero offset at ss, 1.71 V and -40 C is 212 ps at trim 0 and about 130 ps from trim 2
up, so the static phase error there exceeds 100 ps: the transistor loop at that point locked with
157.8 ps (run record "Loop at ss, 1.71 V and -40 C", before K0 = 66).

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the ring's noise comes from its impulse sensitivity (charge kicks in one
transient) and `.noise` at bias points across the cycle, the other blocks' from `.noise` at their
switching points, and the loop model shapes every source at the trim chosen at that corner. The
reference's own phase noise ahead of the receiver and supply noise are not included.

| Source of jitter (estimate, ps rms, run B) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring | 2.80 | 4.00 | 2.52 |
| pump | 1.86 | 1.95 | 1.50 |
| filter resistor R1 | 1.17 | 1.26 | 0.69 |
| receiver, divider, detector | 0.08 | 0.09 | 0.09 |
| phase buffer | 0.04 | 0.04 | 0.04 |
| total | 3.55 | 4.63 | 3.02 |

### Drift monitor

The drift monitor `pll_vmon` flags vctrl below a low trip or above a high trip, each a tap of its
own ratiometric ladder just inside the calibration window, for the logic to sample in the fref
domain. Its figures come from the record "Drift monitor runs" (vmon bench, schematic, commit
6923413), with no mismatch unless marked, and the worst of every corner at -40 and 105 C.

| Port | Dir | Meaning |
|---|---|---|
| vctrl | in | control voltage, from the filter node, gate load only |
| en | in | 1 runs the monitor, 0 turns it off with both outputs at 0 |
| low | out | 1 while vctrl is below the low trip, full-swing CMOS on vdda |
| high | out | 1 while vctrl is above the high trip, full-swing CMOS on vdda |
| vdda, vssa | supply | the analog supply |

| Figure | Value |
|---|---|
| low trip, vctrl falling | 0.3098 to 0.3117 of vdda, 15.5 to 21.9 mV above vc_lo |
| high trip, vctrl rising | 0.6304 to 0.6317 of vdda, 14.8 to 22.0 mV below vc_hi |
| hysteresis, both outputs | 3.9 to 4.5 mV |
| trips inside the window, three sigma below the mean of 20 mismatch samples at tt | 10.1 mV (low), 9.4 mV (high) |
| supply current, en high | 8.0 to 14.7 uA (10.7 uA at tt) |
| supply current, en low | 2 to 197 nA, leakage |
| load on vctrl | 32 to 34 fF |
| largest step of vctrl at a trip, over the filter's C2 | 0.09 mV |

The comparators are slow beside the loop but fast beside the temperature drift that they watch.
On a 0.1 V/us ramp at tt the outputs switched 12 to 16 mV past the trips, so the trips above were
taken at 1 mV/us. The outputs can pulse for some tens of nanoseconds after en rises, so they are
read only after lock.

## Plots

![tuning curves at tt](tuning_tt.png)

Tuning curves of all 16 bands at tt across the pump's window (schematic, `tuning` bench, run on the
commit "README, review table P1 to P7 and run records for the repaired pump and ring, the logic and
the model"). They predate the 3 um buffer output nfet, which lowers every curve by about 3%.

![lock transient at tt](lock_tt.png)

Lock transient at tt on transistors: detector-input offset and vctrl from the release of the
detector through the 100 ps reference step at 2.5 us (extracted detector and pump, loop bench,
run B).

![step response at tt](step_tt.png)

Response to the 100 ps reference step, transistors beside the model (same run).

![phase noise by source at ss_hot](phase_noise.png)

Phase noise by source at ss_hot, the worst corner for jitter, at 800 MHz (estimate, run B).

![detector layout](layout_pll_pfd.png)

![pump layout](layout_pll_cp.png)

![routed calibration logic](layout_pll_ctrl.png)

Layouts of the detector (18.8 x 11.9 um) and the pump (83.2 x 132.5 um), drawn in Magic by
`layout/pll_pfd.tcl` and `layout/pll_cp.tcl`, and the calibration logic routed by the OpenROAD flow
(217.3 x 217.3 um, run D). The other blocks are not drawn.

## Integration

`pkg/hebe_strobe.sv` is a behavioural model of the whole IP with the real calibration logic
inside, for the integrators' own benches in Icarus Verilog. README.md, section "Integrator's
model", describes its use, its parameters and what it leaves out. The IP's blocks, benches and
sign-off are described in README.md.

