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

Every figure of this section comes from the CI run of 16a609d (run record "CI run of 16a609d",
`.ci/run` on a clean clone), with the two-stage phase buffer and K0 = 84, or from the record that it
names ("Parameter files and K0 on the two-stage buffer"), unless the text names another run. The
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
The record names every item that failed but gives no figure for some rows that passed, and those
cells read "not in the record".

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| fastest band at vc_hi | at least 800 MHz | 1011.80 MHz | 813.10 MHz | 1174.39 MHz | 13.10 MHz (ss_hot, -40 C) | extracted |
| slowest band at vc_lo | at most 500 MHz | 271.54 MHz | 193.93 MHz | 401.38 MHz | 98.62 MHz (ff_cold, -40 C) | extracted |
| least overlap of adjacent bands | at least 10% | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| lock on transistors at 800 MHz | 1 | 1 | 1 | 1 | met | extracted |
| static phase error, no trim | at most 100 ps | 21.96 ps | 54.96 ps | 3.01 ps | 45.04 ps (ss_hot) | extracted |
| reference spur at 800 MHz | at most -32 dBc | -74.33 dBc | -76.12 dBc | -66.49 dBc | 34.49 dB (ff_cold) | extracted |
| power at 800 MHz, buffers and drift monitor included | at most 12 mW at tt | 7.29 mW | 5.50 mW | 9.59 mW | 4.71 mW (tt) | extracted |
| model against transistors on a 100 ps step | at most 20% | 7.68% | 4.65% | 4.55% | 12.32 points (tt) | extracted and model |
| phase spacing at 800 MHz, no mismatch | at most 8 ps | 2.376 ps | 3.356 ps | 1.347 ps | 4.644 ps (ss_hot) | extracted |
| phase spacing, 20 mismatch samples | at most 8 ps | 2.539 to 6.516 ps | | | 1.484 ps (tt) | extracted |
| bandwidth, every stored code of every rate | 2 to 5 MHz | 3.04 to 4.34 MHz | 2.80 to 4.53 MHz | 2.47 to 4.55 MHz | 0.45 MHz (ff_cold) | model |
| phase margin, every stored code | at least 50 deg | 53.81 deg | 50.12 deg | 53.28 deg | 0.12 deg (ss_hot) | model |
| integrated random jitter, 100 kHz to 50 MHz, 800 MHz (estimate) | at most 10 ps | 2.727 ps | 3.058 ps | 2.629 ps | 6.942 ps (ss_hot) | model on simulated sensitivities and device noise |
| integrated random jitter, stretch (estimate) | at most 7 ps | 2.727 ps | 3.058 ps | 2.629 ps | 3.942 ps (ss_hot) | as above |
| settling after 500 to 800 MHz, to 20 ps, every pair of stored codes | at most 4 us | 1.76 us | 2.36 us | 1.33 us | 1.64 us (ss_hot) | model |
| logic bench failures, unknown outputs after reset, 33 cases | 0, 0 | no value, stopped at 10 minutes | | | not measured | Icarus, register level |
| setup slack (slow), hold slack (fast) with 5% derate | at least 0 ns | 0.2904 ns, 0.1841 ns | | | 0.1841 ns (hold) | OpenROAD flow, routed |
| routing and antenna violations | 0 | 0 | | | met | OpenROAD flow, routed |

The logic bench stopped at its 10-minute limit beside the other benches of that run, so its rows
have no value there. Alone on the same logic, parameter files and K0 it passed all 33 cases (record
"Parameter files and K0 on the two-stage buffer"), and its limit is now 30 minutes. The power limit
is set at tt, and the other corners are given for information.

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| ring leaves its latched state, -40 and 105 C | 1 | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| bank drift, 100 ns to 3 us, -40 and 105 C | at most 0.05% | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| preset settling from the opposite tap, -40 and 105 C | at most 490 ns | not in the record | not in the record | not in the record | not in the record (met) | schematic |
| pump charge settling after 600 ps | at most 3 cycles | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| stored codes with cal_fail where the nominal calibration passes | 0 | not in the record | not in the record | not in the record | not in the record (met) | model |
| band kept from one temperature end reaches each rate at the other, every stored code | at least 0% | 2.27% | 1.64% | -6.13% (missed) | -6.13 points (ff_cold) | extracted |
| bandwidth at the other temperature end, every stored code | 2 to 5 MHz | not in the record | not in the record | not in the record | not in the record (failed) | extracted and model |
| phase margin at the other temperature end, every stored code | at least 50 deg | not in the record | not in the record | not in the record | not in the record (failed) | extracted and model |
| lock point inside the drift monitor's trips at both temperature ends, every stored code | at least 0 mV | not in the record | not in the record | not in the record | not in the record (failed) | extracted |
| bandwidth from the lock point to each monitor trip, both ends, every stored code | 2 to 5 MHz | not in the record | not in the record | not in the record | not in the record (failed) | extracted and model |
| phase margin from the lock point to each monitor trip, both ends, every stored code | at least 50 deg | not in the record | not in the record | not in the record | not in the record (failed) | extracted and model |
| pump zero offset at the lowest storable trim, worst of -40 and 105 C | at most 100 ps | not in the record | 181.51 ps (missed, at -40 C) | not in the record | -81.51 ps (ss_hot, -40 C) | extracted |
| drift monitor trips inside vc_lo and vc_hi, -40 and 105 C | at least 11 mV | not in the record | not in the record | not in the record | not in the record (met) | schematic |
| drift monitor trips inside the window, mean less three sigma of 20 samples | at least 0 mV | not in the record | | | not in the record (met) | schematic |
| drift monitor kick on vctrl, -40 and 105 C | at most 0.1 mV | not in the record | not in the record | not in the record | not in the record (met) | schematic |
| drift monitor current, en high and en low, -40 and 105 C | at most 20 uA, 500 nA | not in the record | not in the record | not in the record | not in the record (met) | schematic |
| detector reset overlap | 100 to 400 ps | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| pump up against down current at vc_mid | at most 8% | not in the record | not in the record | not in the record | not in the record (met) | extracted |
| ring in band 15 at vc_hi, -40 and 105 C | at least 800 MHz | not in the record | not in the record | not in the record | not in the record (met) | extracted ring, schematic buffers |
| phase buffer rising against falling delay | at most 2 ps | not in the record | not in the record | not in the record | not in the record (met) | extracted |

Band hold is missed at ff_cold, where a code stored at -40 C does not reach its rate at 105 C, so at
this corner a part calibrated cold cannot hold every rate once the die is hot until that rate is
searched again (section "Registers"). The ring's tuning curves flatten toward the top of the
window, so the gain at the lock point moves between the two temperature ends, and the loop's
bandwidth and margin at the other end and at the monitor's trips failed in that run. The ring attempts (run records "Band codes
held across temperature", "Ring with a linear tuning curve: attempts" and "Ring drift over
temperature: second round of attempts") met no set of rows together.

The pump's zero offset at ss, 1.71 V and -40 C is 181.51 ps at the lowest trim that the logic can
store, so the static phase error there can exceed 100 ps. The transistor loop at that point locked
with 157.8 ps on the schematic ring, before K0 = 66 (run record "Loop at ss, 1.71 V and -40 C"), and
has not been run there since the ring and buffers were drawn.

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
figures below come from the record "Drift monitor runs" (vmon bench, schematic, commit 6923413),
with no mismatch unless marked, and the worst of every corner at -40 and 105 C. The monitor, the
bias ladder and the filter are unchanged since that run.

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

