# Random jitter estimate at 800 MHz

The integrated random jitter of the specification's jitter row is an estimate. The block noise comes
from `.noise` and impulse-sensitivity runs, and the loop model shapes it at the band and trim that
calibration chose for N = 8, as the section "Noise" of "Loop model" describes. ngspice has
no periodic noise analysis and its devices are silent in transient, so no figure here comes from a
noise transient.

Run: `signoff sim signoff/pll.toml blocks --corner C --out build/loopnoise/blocks-C` at tt, ss_hot
and ff_cold, one corner at a time with two simulations at once, on commit "Blocks bench: pump, R1
and edge noise into the parameter file, estimated random jitter at 800 MHz by source and in total,
phase-noise table and its plot; model reference on the noise estimate", whose ring and edge noise
bench is that of commit "Noise bench: ring impulse sensitivity from charge kicks, device noise at
frozen bias points, and edge-time noise of buffer, divider, receiver and detector for the loop
model". The detector and pump are their netlists extracted from layout, and the other blocks are
schematics. The loop figures are from the model on the parameter file that each run wrote.

## Jitter by source

rms jitter from 100 kHz to 50 MHz at 800 MHz, in ps, estimated.

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring (`rj_vco_ps`) | 2.292 | 3.186 | 2.461 |
| pump (`rj_pump_ps`) | 1.778 | 1.834 | 1.474 |
| R1 (`rj_r1_ps`) | 0.991 | 1.050 | 0.666 |
| reference receiver (`rj_reference_ps`) | 0.030 | 0.028 | 0.031 |
| divider (`rj_divider_ps`) | 0.058 | 0.077 | 0.059 |
| detector (`rj_detector_ps`) | 0.052 | 0.062 | 0.055 |
| phase buffer (`rj_buffer_ps`) | 0.035 | 0.039 | 0.040 |
| total (`rj_rms_ps`) | 3.067 | 3.825 | 2.947 |

The row (at most 10 ps) and its stretch (at most 7 ps) are met at every corner. The worst corner is
ss_hot at 3.83 ps, where the ring carries 69% of the variance (56% at tt, 70% at ff_cold). Against
the jitter budget in "Hebe-Strobe architecture", section "Budgets", the pump and R1 together give
2.04, 2.11 and 1.62 ps (budget 4), the receiver, divider and detector together 0.08 to 0.10 ps
(budget 4), the buffer 0.04 ps (budget 2) and the ring at most 3.19 ps (budget 6).

| Loop at N = 8 | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim | 13, 3 | 15, 3 | 9, 3 |
| Kvco at lock (MHz/V) | 442.9 | 342.3 | 310.7 |
| crossover (MHz) | 2.479 | 1.908 | 1.848 |
| bandwidth (MHz) | 4.259 | 3.220 | 2.957 |
| L(f) at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -103.7, -104.5, -121.4 | -102.2, -101.7, -121.6 | -103.8, -103.1, -123.5 |
| free-running ring L(1 MHz) (dBc/Hz) | -99.1 | -98.2 | -100.1 |

The ring noise run record ("Ring phase noise and edge noise") gives the ring's and the edges' own
figures, which these runs reproduce.

## Pump and R1

The pump's output noise current is read with vctrl held at its locked value, at trim 3, with up and
dn both on and with both off. Densities are at 1 MHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| both on, thermal (pA/rtHz) | 8.34 | 8.17 | 8.35 |
| both on, flicker (pA/rtHz) | 9.36 | 7.07 | 12.43 |
| idle, thermal (pA/rtHz) | 0.72 | 0.67 | 0.76 |
| idle, flicker (pA/rtHz) | 0.23 | 0.17 | 0.33 |
| on-time share d, reset overlap over 10 ns (%) | 2.44 | 3.07 | 1.96 |
| weighted, white + flicker (pA/rtHz) | 2.04 | 1.98 | 2.18 |
| largest error of the white + flicker fit, both on (%) | 9.9 | 7.5 | 12.1 |
| R1 series noise (nV/rtHz) | 14.04 | 17.13 | 11.31 |
| R1 white part over 4kTR | 1.000 | 1.000 | 1.000 |

The flicker of the on-state falls as about f^-0.85 rather than 1/f, hence the fit error. The weight
d on the white part and the flicker coefficient treats the on-window as sampling noise much faster
than the window, which makes the pump figure an upper bound. With the flicker coefficient weighted
by d^2, as noise slow against the 200 to 300 ps window is sampled, the pump gives 1.45, 1.55 and
1.04 ps and the total 2.89, 3.70 and 2.76 ps. With both parts weighted by d^2 the pump gives 0.28,
0.32 and 0.21 ps and the total 2.51, 3.37 and 2.56 ps. These figures were computed from the
parameter files of the three runs and are not printed by the bench.

## Plot

![phase noise](../phase_noise.png)

`doc/phase_noise.png` is drawn by `doc/plots/phase_noise.py` from the `phase_noise.csv` of the
ss_hot run above, with the run named in its title.

## Run time

Each blocks run took 558 to 569 s of wall time beside other simulations on the machine, of which
the noise took 139 to 152 s (the pump and filter decks about 2 s, the ring and edges the rest).
