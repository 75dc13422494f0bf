# Phase spacing under mismatch at ss_hot

The row phase_spacing takes the worst spacing error of 20 fixed-seed mismatch samples at tt, and CI
runs it there alone. ss_hot carries about 1 ps more systematic error than tt (3.356 against 2.376
ps without mismatch) and slower buffers, so the same 20 samples were run once at ss_hot outside CI.
Ring and phase buffers are their extracted layouts, and the divider and mux loads are schematics.

**The worst sample exceeds 8 ps: sample 6 gives 8.429 ps at ss_hot.** The row holds at tt only.

## Command

On d9a3de0, after `make layout`, from 15:16:47 to 15:38:05 UTC (1278 s, about 2 minutes a sample,
two at a time, on two cores beside other work):

```
taskset -c 4,5 signoff sim -j 2 signoff/pll.toml phases --corner ss_hot --samples 20 --out build/signoff/phases-mc-ss
```

The command exited 1, since the tool judged phase_spacing at this corner as well.

## Figures

| Figure | ss_hot, 20 samples | tt, 20 samples (`doc/runs/2026-12-24-buf-match.md`) |
|---|---|---|
| spacing_error_ps, worst (row limit 8) | 8.429 (sample 6) | 6.516 (sample 6) |
| spacing_error_ps, least | 3.078 | 2.539 |
| mean, standard deviation | 5.18, 1.26 | 4.21, 1.03 |
| worst spacing | 164.68 ps, falling ph7 to ph0 | 162.77 ps, falling ph7 to ph0 |
| band, vctrl | 15, 0.8606 to 0.9008 V | 13, 0.8792 to 0.9199 V |

The 20 samples gave 4.640, 4.146, 5.518, 4.785, 5.015, 8.429, 4.823, 5.284, 7.843, 5.019, 3.108, 5.128,
4.863, 4.975, 6.032, 3.078, 5.184, 6.039, 4.488 and 5.238 ps. Sample 6 is the worst at both corners,
on the same falling ph7 to ph0 spacing. Its rising spacings stay within 6.693 ps. Sample 9 comes next
with 7.843 ps on the rising ph3 to ph4 spacing, where the ring's systematic error is largest. The
standard deviation of each spacing over the samples is 1.69 to 3.08 ps for rising edges and 1.33 to
2.36 ps for falling edges.

The same run's sample without mismatch gave 3.356 ps (rising ph3 to ph4, 159.61 ps), band 15 at
0.88659 V, as in `doc/runs/2026-12-24-buf-match-deck.md`.

Every sample's error is larger at ss_hot than at tt, by 0.49 to 1.91 ps and 0.97 ps on average. The
worst sample grows 1.29 times and the error without mismatch 1.41 times.
