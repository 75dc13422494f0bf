# Loop at ss, 1.71 V and -40 C

`make loop-ss-cold` runs `signoff sim signoff/pll.toml loop --corner ss_hot --at temp=-40 --out build/signoff/loop-ss-cold`, the transistor loop at the ss_hot corner's process, supply and passives but at -40 C. The detector and pump are extracted from the layout of `make layout`, and the other blocks are schematics. The run used the tree of commit 4bb4c7b, whose design files are those of 909202a, so the pump and detector are unchanged by the record of their zero offset and the ring is the one before the ring changes made in parallel. It took 14.8 minutes of wall time, with one other simulation beside it for most of the run.

| Figure | Limit | Value |
|---|---|---|
| locked, and before the step | 1 | 1, 1 |
| static phase error, worse of before the step and the end | at most 100 ps | 157.8 ps (missed) |
| offset before the step, at the end | | 153.6 ps, 157.9 ps |
| offset drift before the step, at the end | | -4.54 ps, -2.43 ps |
| settled before the step | | 0 |
| reference spur | at most -32 dBc | -70.05 dBc |
| power | | 2.89 mW |
| band and trim codes, gain count | | 15, 2, 28 |
| pump current, pulse gain | | 12.27 uA, 1.327 |
| reset overlap | | 375.3 ps |
| vctrl at lock, preset offset | | 0.835 V, 29.5 mV |
| model against transistors | at most 20% | not measured |

The bench now prints its transistor figures ahead of the model comparison. The comparison stopped because the model's own start had not settled before the step ("the loop has not settled before the step"), so only model_error_pct is missing and the row model_agreement alone fails as not measured.

The detector-input offset was -218 ps at 0.5 us, -11 ps at 0.8 us, 47 ps at 1.0 us, 98 ps at 1.2 us, 123 ps at 1.5 us, 149 ps at 1.7 us and 156 ps at 2.0 us, while vctrl moved only from 0.8346 to 0.8353 V between 0.8 and 2.0 us. This is the loop settling with its slow closed-loop pole (about 0.3 us in the model) to the static offset that the pump's charge at zero offset sets, as measured in the pulse runs of the record on the pump's zero offset. The pulse bench gives 134.6 ps at this trim and corner, and the loop settled 20 to 23 ps beyond it.

## After K0 = 66

`make loop-ss-cold` again at commit 79ccc4e, after K0 fell to 66 and the gain count moved beside
the lock point. It took 25.4 minutes beside ten to twelve other simulations on eight cores. The
open-loop counts give two stored codes, band 15 trim 2 (nominal) and band 15 trim 1, and the bench
ran trim 1, the one with the least pump current.

| Figure | Limit | Value |
|---|---|---|
| locked, and before the step | 1 | 1, 1 |
| static phase error, worse of before the step and the end | at most 100 ps | 173.7 ps (missed) |
| offset before the step, at the end | | 172.5 ps, 173.7 ps |
| offset drift before the step, at the end | | -0.15 ps, -0.44 ps |
| settled before the step | | 1 |
| reference spur | at most -32 dBc | -67.91 dBc |
| power | | 2.87 mW |
| band and trim codes, gain count | | 15, 1, 27 |
| pump current, pulse gain | | 8.27 uA, 1.376 |
| reset overlap | | 375.4 ps |
| vctrl at lock, preset offset | | 0.835 V, 29.8 mV |
| model against transistors | at most 20% | not measured |

The offset at trim 1 is larger than at trim 2 (145.6 against 134.6 ps in the pulse runs), and the
loop settled about 28 ps beyond the pulse figure, as at trim 2. The model comparison stopped again
because the model's own start had not settled within its 200 cycles at this trim; only
model_error_pct is missing.
