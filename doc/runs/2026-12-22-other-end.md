# Loop rows at the other temperature end

The band-hold bench calibrates each rate at -40 C and at 105 C as the logic does, on every code
that the logic can store there (each count read one edge either way), and judges each code at the
other end. For each code it measures the band's reach (vc_lo to vc_hi) and its tuning curve at the
other end from the five ladder taps and two points 20 mV either side of the lock point, the pump's
unit currents by .op runs at the other end at the code's trim and lock point, and the filter's R1,
C1 and C2 from an ac run at the other end. The model then gives the bandwidth and phase margin
(`bandwidth_other_end_mhz`, `phase_margin_other_end_deg`), judged by the project rows
`loop_bandwidth_drift` (2 to 5 MHz) and `phase_margin_drift` (at least 50 degrees). The pulse gain
and the sampling delay come from the corner's committed parameter file (the blocks bench's own pulse
measurement at the corner's temperature), because a pulse sweep at each end would double the run
time. A code whose band no longer reaches its rate at the other end has no loop figures and fails
band_hold instead.

## Runs

`signoff sim signoff/pll.toml bandhold --corner C --out build/signoff/bandhold-C` for tt, ss_hot and
ff_cold at commit aaf1887, one after the other on two threads, with the pump extracted from its
drawn layout and the bias, filter, ring and buffers as schematics, on the present ring (the ring is
being redesigned, so these are a first record). The runs took 3.8, 3.6 and 4.1 minutes. Each entry
is the rate, the end where the code was stored, band and trim, and the figures at the other end.

| Corner | Least band hold | Bandwidth at the other end | Least margin at the other end |
|---|---|---|---|
| tt | 1.24% (700 MHz kept cold, band 11) | 1.40 to 6.38 MHz, 6 of 13 codes outside | 51.65 deg |
| ss_hot | 6.07% (700 MHz kept cold, band 14) | 2.28 to 5.20 MHz, 1 of 9 outside | 52.14 deg |
| ff_cold | -1.39% (800 MHz kept cold, band 9) | 1.41 to 7.14 MHz, 6 of 8 outside | 48.70 deg |

Codes outside 2 to 5 MHz or under 50 degrees:

| Corner | Rate, stored at | Code | Lock at the other end | Bandwidth | Margin |
|---|---|---|---|---|---|
| tt | 500 MHz, -40 C | band 7 trim 2 | 0.887 V, 174 MHz/V | 2.00 MHz | 57.6 deg |
| tt | 500 MHz, 105 C | band 7 trim 4 | 0.810 V, 305 MHz/V | 5.78 MHz | 53.3 deg |
| tt | 600 MHz, -40 C | band 10 trim 1 | 0.821 V, 268 MHz/V | 1.74 MHz | 56.4 deg |
| tt | 600 MHz, 105 C | band 10 trim 4 | 0.759 V, 390 MHz/V | 6.13 MHz | 52.4 deg |
| tt | 700 MHz, -40 C | band 11 trim 3 | 1.074 V, 124 MHz/V | 1.40 MHz | 53.8 deg |
| tt | 800 MHz, 105 C | band 13 trim 4 | 0.778 V, 543 MHz/V | 6.38 MHz | 51.7 deg |
| ss_hot | 600 MHz, 105 C | band 13 trim 3 | 0.813 V, 430 MHz/V | 5.20 MHz | 52.1 deg |
| ff_cold | 500 MHz, -40 C | band 1 trim 2 | 0.994 V, 110 MHz/V | 1.41 MHz | 48.7 deg |
| ff_cold | 600 MHz, -40 C | band 5 trim 2 | 0.965 V, 143 MHz/V | 1.51 MHz | 49.9 deg |
| ff_cold | 700 MHz, 105 C | band 8 trim 5 and 6 | 0.735 V, 369 MHz/V | 6.14 and 7.14 MHz | 54.8 and 52.9 deg |
| ff_cold | 800 MHz, 105 C | band 10 trim 4 and 5 | 0.734 V, 416 MHz/V | 5.03 and 6.06 MHz | 56.4 and 54.9 deg |

At ff_cold, 700 and 800 MHz stored at -40 C (bands 7 and 9, every trim) and 600 MHz in band 4
miss their rate at 105 C by 0.59%, 1.39% and 0.86%, so those eight codes have no loop figures. No
code fails calibration at either end at any corner. The tt figures agree with the estimate of the
design review for 700 MHz in band 11 trim 3 (1.42 MHz at 105 C). The loop bench was not run; its
choice of the stored code with the least pump current was checked on counts given by a test.

The codes stored hot run low on the ring's flat top when cold and the other way round, so the
gain at the lock point moves by up to four times between the two ends, well beyond a trim step. Both
new rows stand in `signoff/pending` until the ring is redesigned.
