# Loop at tt with a package supply

The ring's unstarved pfets share vdda with the eight phase buffers' output stages and the divider,
and every signed bench feeds vdda from an ideal source. This run puts a package-like supply in the
loop deck: the source through 0.5 ohm and 1 nH in series to the core's vdda, with 100 pF of on-chip
decoupling on vdda from eight 79 x 79 um plates of the kit's `sky130_fd_pr__cap_mim_m3_1`. The
ground stays ideal, and the mux loads and the reference pin keep their own supplies.

Run: `make loop-package` (`signoff sim -j 1 signoff/pll.toml loop_package --corner tt`), bench
`python3 bench/loop.py --package` of commit 023291f, extracted detector, pump, ring and phase buffers,
the other blocks schematics, outside CI, beside one other loop run and three workers' runs. The
plain supply comes from the tt run of `doc/runs/2026-12-24-loop-quiet-start.md`; its period spread
was read afterwards from that run's waveform over the same 40 cycles.

| Figure | Ideal supply | Package supply |
|---|---|---|
| stored code, band and trim | 13, 4 | 13, 4 |
| locked, settled before the step | 1, 1 | 1, 1 |
| static phase error | 20.28 ps | 20.60 ps |
| reference spur | -74.27 dBc | -74.91 dBc |
| power | 7.294 mW | 7.292 mW |
| rms spread of the ring's periods, 40 settled cycles | 0.062 ps | 0.482 ps |
| vctrl locked | 0.9073 V | 0.9129 V |
| model against transistors | 7.59% | 7.26% |
| bench minutes | 15.7 | 20.4 |

The package moves the static phase error by 0.3 ps and the spur by 0.6 dB, and the loop locks
5.6 mV higher on vctrl, since the supply sags by the 0.5 ohm drop. The ring's periods spread eight
times as far, 0.48 ps rms, as the buffers' and divider's current pulses ripple vdda at the ring's
own edges. That spread is periodic, a deterministic pattern of a noiseless run, and it is not random
jitter. No row misses with the package, so no row is added. The run holds only tt and a resistive
and inductive pin; a ground path with its own impedance was not run.
