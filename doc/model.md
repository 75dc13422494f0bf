# Loop model

The loop model in `model/` is an edge-by-edge time-domain PLL in Python (numpy and scipy). The
oscillator phase is integrated from the band's tuning curve at the filter voltage, the divider
gives an fdiv edge at every N-th oscillator cycle, and the detector and pump act on the fref and
fdiv edges. Between two events the pump current is constant, so the filter is advanced with its
exact state equations and no time step is taken. The one exception is a preset through a measured
gate, which is integrated numerically (RK45, relative tolerance 1e-9) between events. Every
parameter comes from a file that the blocks bench writes at each corner from schematic netlists.

## Use

```
from model import load_params, Loop, ModelError
params = load_params("model/params/tt.toml")
loop = Loop(params, vctrl=0.0)
loop.apply(en=1, hold=0, preset=None, band=12, trim=5, n_sel=3)
rises = loop.run_until(t_end, ref_edges=[...])
```

| Call | Meaning |
|---|---|
| `Loop(params, vctrl)` | loop at time 0, vctrl and the node between R1 and C1 at `vctrl`, en low, hold asserted |
| `apply(en, hold, preset, band, trim, n_sel)` | new inputs from the present time; an omitted keyword keeps its value |
| `run_until(t_end, ref_edges)` | advances to `t_end` (s) with the fref rising edges in (time, t_end], returns the fdiv rising edges in (time, t_end] |
| `time`, `vctrl`, `frequency_hz()` | present time, filter voltage and oscillator frequency |
| `pump_current()` | present current into vctrl, positive up |
| `band_scale` | factor on every band's frequency, 1 by default, for a die that has drifted since calibration |
| `monitor()` | the window monitor's outputs (vctrl below its low tap, vctrl above its high tap), each 0 or 1 |

Invalid inputs, edges outside the span and unreadable parameter files raise `ModelError`.

## Behaviour

| Input | Model |
|---|---|
| fref edge before fdiv edge | up from the fref edge to the fdiv edge plus the reset overlap, down during the overlap |
| fdiv edge before fref edge | down from the fdiv edge to the fref edge plus the reset overlap, up during the overlap |
| reference stopped | the detector waits for the next fref edge, so down stays on after an fdiv edge |
| hold | detector held in reset, idle pump current only |
| en low | no pump current |
| preset | the node between R1 and C1 is tied to its ladder tap through the tap's measured gate, or through `preset_tau_s / (C1 + C2)` where the file has no gates |
| n_sel | the divider takes the new modulus at its next terminal count |
| vctrl at a rail | the pump leaves compliance, vctrl stays on the rail while C1 discharges through R1 |

The pump delivers `unit x (trim + 1) x pulse_gain` on up and on down, plus the idle current.
Its output follows the detector's up and down by `pump.delay_s`, the measured delay of the pump's
output charge behind the pulse that asks for it (4.4 ns at tt), and hold stops it at once. The
blocks bench takes that delay from the pump's pulse sweep, as the centroid of the extra current
after each step of the detector-input offset, less the middle of the added pulse. The
locked offset of fdiv against fref is placed at the pump's measured zero offset: the offset that
the modelled idle current and up/down mismatch during the reset overlap give by themselves is
compared with the measured one, and the difference delays one detector input. The detector's own
offset is part of that measured zero offset and is not added again. Outside the measured points a
tuning curve continues as a straight line with its end slope, floored at zero.

## Parameter file

`model/params/CORNER.toml` is TOML. `make params CORNER=...` runs the blocks bench at the corner
and copies the file it writes. Every key below is required unless it is marked optional.

| Table | Keys |
|---|---|
| `supply` | `vdda_v` |
| `reference` | `frequency_hz` |
| `pump` | `unit_up_a`, `unit_dn_a` (per unit of trim + 1), `idle_a` (positive up), `zero_offset_s` (fdiv minus fref), `pulse_gain`, and optionally `delay_s` (zero when absent) |
| `detector` | `reset_s`, `offset_s` |
| `filter` | `r1_ohm`, `c1_f`, `c2_f`, `preset_tau_s` |
| `filter.preset_gate.TAP`, TAP = lo, ml, mid, mh, hi | `across_v` (zero node minus tap, rising) and `conductance_s` (positive), optional as a set of five |
| `ladder` | `vc_lo`, `vc_ml`, `vc_mid`, `vc_mh`, `vc_hi` (V) |
| `divider` | `delay_s` (divider clock edge to fdiv edge) |
| `loop` | `sampling_delay_s` |
| `monitor` (optional) | `low_v`, `high_v`, the window monitor's taps, in order inside vc_lo to vc_hi |
| `oscillator.bandB`, B = 0 to 15 | `vctrl_v` and `frequency_hz`, at least seven points from vc_lo - 50 mV to vc_hi + 50 mV |

No parameter file carries a `monitor` table yet, because the blocks bench does not hold
`pll_vmon`. The model then takes the monitor's trips at 0.311 and 0.631 of vdda, the middle of the
asserting trips that the `vmon` bench measured over the three corners at -40 and 105 C (0.3098 to
0.3117 and 0.6304 to 0.6317 of vdda, run record "Drift monitor runs").

Both lists of a curve must rise strictly. The curve is interpolated by PCHIP, so it stays
monotonic between the points.

The preset gates are not linear. The pfet that presets vc_hi alone saturates while most of the step
lies across it, so at ss, 1.71 V and -40 C it conducts 0.25 mS with 0.58 V across and 0.55 mS
near its tap, and no single time constant follows the preset from vc_lo to vc_hi (16.8 mV rms
against 11.6 mV allowed). The blocks bench therefore presets each tap from the opposite one
(vc_hi for vc_lo, vc_mh for vc_ml, vc_lo for the other three) with the real ladder and filter, and
takes the gate current from the zero node and vctrl as `C1 dvz/dt + (vz - vctrl) / R1`. The
conductance is fitted as straight pieces between twelve voltages spaced geometrically from the
starting voltage across the gate down to a hundredth of it, and is held at the end values beyond
them, so a preset from the unmeasured side sees the conductance measured nearest the tap. The bench
stops when the model's preset with the fitted gate departs from the run by more than 2% of the
step in rms. `preset_tau_s` is still written, as the largest of the five best single time
constants, for readers that take no gate tables, and its fit is no longer checked. A file without
`filter.preset_gate` keeps the linear gate.

## Calibration and loop figures

`model/calibration.py` follows the calibration logic. Counts are the fdiv edges in a window of
reference cycles with vctrl on a ladder tap, `floor(f x cycles / (fref x N))`. The band search
takes four successive-approximation steps at vc_mid over 64 cycles and keeps a bit when the count
is at most 64, then counts the code above at vc_ml and keeps it when that count is at most 64, so
the loop sits between vc_ml and vc_mid, below the flat top of the curve. The kept band must hold 64
between its vc_lo and vc_hi counts, otherwise the other of the two is tried, otherwise the rate
fails calibration. The gain count `dcount` is taken over 512 cycles on the side of vc_mid where
the chosen band locks. The chosen band is counted at vc_mid first. Above 512 edges it locks below
vc_mid, and `dcount` runs from vc_ml to vc_mid, otherwise from vc_mid to vc_mh. Then
`trim + 1 = floor(K0 / dcount + 1/2)`, saturated to 1..16, with 16 for a dcount of zero or less.

| Constant | Value | Use |
|---|---|---|
| `K0` | 84 | trim law, the same value in the logic |
| `PRESET_CYCLES` | 70 | preset wait in reference cycles, the same value in the logic |

`model/analysis.py` gives the linear loop at each rate's lock point: pump current after trim, the
filter, the local oscillator gain from the tuning curve's derivative, 1/N, and the 5 ns sampling
delay and the pump's charge delay together as exp(-s Td). The bandwidth is the highest frequency at which the reference-to-output phase
transfer is 3 dB down, and the phase margin is read at the open-loop unity-gain crossover with
the delay included. The relock time runs the time-domain model from lock at 500 MHz. Hold is
asserted on the fref edge of the write, the stored 800 MHz codes and the preset to vc_mid follow
one reference cycle later, and hold is released `PRESET_CYCLES` after that, as the logic does. The
time is counted from the write to the fref edge after the last detector offset more than 20 ps
from the final one.

`model/compare.py` gives the model's response to a 100 ps delay of fref from a settled start, as
the detector-input offset of each following reference cycle less the settled offset, and
`error_pct`, the largest difference between two such responses as a share of the step.

## Noise

`model/noise.py` estimates the random jitter at 800 MHz from the noise of each block and the
model's own linear loop at the band and trim that calibration chose for N = 8. ngspice has no
periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate built from simulated sensitivities and device noise, and none comes from a transient.

Phase noise is the single-sided density Sphi(f) in rad^2/Hz at offset f, so L(f) = Sphi(f)/2. An
edge-time error has the single-sided density St(f) in s^2/Hz, which is Sphi = (2 pi f0)^2 St at a
carrier f0. Every source is given as a white part and a flicker coefficient, X(f) = white +
flicker / f, and the sources are taken as independent. The loop is the one of the loop figures,

```
G(s) = Icp Z(s) Kvco / (N s) exp(-s Td),   H = G / (1 + G)
Sphi_out = |N H|^2 Sphi_in + |1 - H|^2 Sphi_ring + (2 pi f0)^2 St_buffer
rj = sqrt(integral of Sphi_out df from 100 kHz to 50 MHz) / (2 pi f0),   f0 = 800 MHz
```

with Icp the trimmed pump current (pulse gain included), Z the filter's impedance, Kvco the
tuning curve's slope at the lock point and Td the 5 ns sampling delay. The reference-side sources
enter as detector-input phase Sphi_in at fref.

| Source | Keys of the `noise` table | To the output |
|---|---|---|
| ring | `vco_white_rad2_hz`, `vco_flicker_rad2_hz2`, free-running Sphi = white / f^2 + flicker / f^3 | 1 - H |
| pump | `pump_white_a2_hz`, `pump_flicker_a2`, current into vctrl | (2 pi / Icp)^2, then N H |
| R1 | `r1_white_v2_hz`, `r1_flicker_v2`, voltage in series with R1 | current \|s C1 / (1 + s R1 C1)\|^2 into vctrl, then as the pump |
| reference receiver | `refrx_white_s2_hz`, `refrx_flicker_s2`, fref edge | (2 pi fref)^2, then N H |
| divider | `divider_white_s2_hz`, `divider_flicker_s2`, fdiv edge | (2 pi fref)^2, then N H |
| detector | `detector_white_s2_hz`, `detector_flicker_s2`, up and dn edge | (2 pi fref)^2, then N H |
| phase buffer | `buffer_white_s2_hz`, `buffer_flicker_s2`, one phase's output edge | (2 pi f0)^2, unshaped |

The ring's noise comes from its impulse sensitivity and the `.noise` of its devices at bias points
across the cycle, and the receiver, divider, detector and buffer edges from the `.noise` of their
output nodes over their slew. The run record "Ring phase noise and edge noise" describes the method
(sections "Impulse sensitivity of the ring" to "Edges of the driven blocks") and its figures.

The pump's noise is the current into vctrl held at its locked voltage, from `.noise` of the bias
and the extracted pump at the calibrated trim (`bench/pumpnoise.py`, default solver, since KLU
breaks `.noise`). Flicker is the sum of the generators that ngspice names 1overf, and the rest is
thermal. It is taken with up and dn both on, as in the detector's reset overlap, and with both
off. At lock the pump is on for the reset overlap once a reference period, a share d of it, so
the loop sees

```
S_pump = d S_on + (1 - d) S_idle,   d = reset_s / Tref
```

for the white part and the flicker coefficient alike. This treats the on-window as sampling a
noise much faster than the window. Noise that is slow against the window, flicker and the white
noise below a few hundred MHz, reaches the filter with nearer d^2 than d, so the figure is an upper
bound for the pump. R1's noise comes from `.noise` of the filter with every preset gate off, as
the current that the filter drives into vctrl held still, referred back to a voltage in series
with R1. The kit's res_high_po has no flicker noise, so that voltage is 4kTR at the corner's
temperature, with a small low-frequency part from the preset gates' leakage at 105 C. Each
density is fitted as white + flicker / f from 100 kHz to 10 MHz, and the bench prints the largest
error of that fit.

The blocks bench writes the `noise` table into its parameter file, prints `rj_rms_ps` and
`rj_vco_ps`, `rj_pump_ps`, `rj_r1_ps`, `rj_reference_ps`, `rj_divider_ps`, `rj_detector_ps` and
`rj_buffer_ps`, and writes Sphi_out by source from 10 kHz to 100 MHz to `phase_noise.csv` in its
run folder, from which `doc/plots/phase_noise.py` draws the plot. The table is optional in a
parameter file, and all fourteen keys must be present, finite and not negative where it is given.

The estimate leaves out the reference's own phase noise ahead of the receiver, supply and
substrate noise, the correlation between sources that share the bias, the mux load's own noise,
the sampled nature of the detector beyond the sampling delay, and the folding of ring noise above
fref/2. It is made at N = 8 only.
