# Loop model

The loop model in `model/` is an edge-by-edge time-domain PLL in Python (numpy and scipy). The
oscillator phase is integrated from the band's tuning curve at the filter voltage, the divider
gives an fdiv edge at every N-th oscillator cycle, and the detector and pump act on the fref and
fdiv edges. Between two events the pump current is constant, so the filter is advanced with its
exact state equations and no time step is taken. Every parameter comes from a file that the
blocks bench writes at each corner from schematic netlists.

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

Invalid inputs, edges outside the span and unreadable parameter files raise `ModelError`.

## Behaviour

| Input | Model |
|---|---|
| fref edge before fdiv edge | up from the fref edge to the fdiv edge plus the reset overlap, down during the overlap |
| fdiv edge before fref edge | down from the fdiv edge to the fref edge plus the reset overlap, up during the overlap |
| reference stopped | the detector waits for the next fref edge, so down stays on after an fdiv edge |
| hold | detector held in reset, idle pump current only |
| en low | no pump current |
| preset | the node between R1 and C1 is tied to its ladder tap through `preset_tau_s / (C1 + C2)` |
| n_sel | the divider takes the new modulus at its next terminal count |
| vctrl at a rail | the pump leaves compliance, vctrl stays on the rail while C1 discharges through R1 |

The pump delivers `unit x (trim + 1) x pulse_gain` on up and on down, plus the idle current. The
locked offset of fdiv against fref is placed at the pump's measured zero offset: the offset that
the modelled idle current and up/down mismatch during the reset overlap give by themselves is
compared with the measured one, and the difference delays one detector input. The detector's own
offset is part of that measured zero offset and is not added again. Outside the measured points a
tuning curve continues as a straight line with its end slope, floored at zero.

## Parameter file

`model/params/CORNER.toml` is TOML. `make params CORNER=...` runs the blocks bench at the corner
and copies the file it writes. Every key below is required.

| Table | Keys |
|---|---|
| `supply` | `vdda_v` |
| `reference` | `frequency_hz` |
| `pump` | `unit_up_a`, `unit_dn_a` (per unit of trim + 1), `idle_a` (positive up), `zero_offset_s` (fdiv minus fref), `pulse_gain` |
| `detector` | `reset_s`, `offset_s` |
| `filter` | `r1_ohm`, `c1_f`, `c2_f`, `preset_tau_s` |
| `ladder` | `vc_lo`, `vc_ml`, `vc_mid`, `vc_mh`, `vc_hi` (V) |
| `divider` | `delay_s` (divider clock edge to fdiv edge) |
| `loop` | `sampling_delay_s` |
| `oscillator.bandB`, B = 0 to 15 | `vctrl_v` and `frequency_hz`, at least seven points from vc_lo - 50 mV to vc_hi + 50 mV |

Both lists of a curve must rise strictly. The curve is interpolated by PCHIP, so it stays
monotonic between the points.

## Calibration and loop figures

`model/calibration.py` follows the calibration logic. Counts are the fdiv edges in a window of
reference cycles with vctrl on a ladder tap, `floor(f x cycles / (fref x N))`. The band search
takes four successive-approximation steps at vc_mid over 64 cycles and keeps a bit when the count
is at most 64, then counts the code above too and keeps the nearer. The kept band must hold 64
between its vc_lo and vc_hi counts, otherwise the other of the two is tried, otherwise the rate
fails calibration. The gain count is `dcount = count(vc_mh) - count(vc_ml)` over 256 cycles, and
`trim + 1 = floor(K0 / dcount + 1/2)`, saturated to 1..16, with 16 for a dcount of zero or less.

| Constant | Value | Use |
|---|---|---|
| `K0` | 76 | trim law, the same value in the logic |
| `PRESET_CYCLES` | 70 | preset wait in reference cycles, the same value in the logic |

`model/analysis.py` gives the linear loop at each rate's lock point: pump current after trim, the
filter, the local oscillator gain from the tuning curve's derivative, 1/N and the 5 ns sampling
delay as exp(-s Td). The bandwidth is the highest frequency at which the reference-to-output phase
transfer is 3 dB down, and the phase margin is read at the open-loop unity-gain crossover with
the delay included. The relock time runs the time-domain model from lock at 500 MHz. Hold is
asserted on the fref edge of the write, the stored 800 MHz codes and the preset to vc_mid follow
one reference cycle later, and hold is released `PRESET_CYCLES` after that, as the logic does. The
time is counted from the write to the fref edge after the last detector offset more than 20 ps
from the final one.

`model/compare.py` gives the model's response to a 100 ps delay of fref from a settled start, as
the detector-input offset of each following reference cycle less the settled offset, and
`error_pct`, the largest difference between two such responses as a share of the step.
