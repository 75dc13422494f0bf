# Band codes carried across temperature

Source: the printed band figures of `signoff sim signoff/pll.toml bands` at every corner and at
-40 C and 105 C (schematic), tabulated by `doc/plots/drift.py` with `hebe.measure.carried_band`. For each
rate, the band whose window midpoint lies nearest the rate at one temperature end stands for the
code that the search at vc_mid would keep. The table gives whether that band still holds the rate
between the ladder's own vc_lo and vc_hi at the other end, and by how much of the rate.

| Corner | Kept at | Judged at | 500 MHz | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|---|---|---|
| tt | -40 C | 105 C | band 6, 3.1% | band 9, 5.1% | band 11, 6.3% | band 12, 1.2% |
| tt | 105 C | -40 C | band 7, 7.1% | band 10, 3.6% | band 11, 9.3% | band 13, 3.0% |
| ss 1.71 V | -40 C | 105 C | band 11, 10.9% | band 13, 8.1% | band 14, 10.7% | band 15, 8.3% |
| ss 1.71 V | 105 C | -40 C | band 11, 10.4% | band 13, 6.9% | band 14, 9.0% | band 15, 5.9% |
| ff 1.89 V | -40 C | 105 C | band 0, 1.6% | band 4, 2.1% | band 7, 3.7% | band 9, 2.8% |
| ff 1.89 V | 105 C | -40 C | band 2, 2.1% | band 5, 4.7% | band 8, 2.1% | band 10, 1.1% |

Every rate is still reached, but the margin falls to 1.1% at ff and 1.2% at tt. The pump's window
adds 50 mV at each end, about 2% more at 800 MHz. The midpoint choice approximates the search,
which counts at vc_mid itself. No row holds this yet.
