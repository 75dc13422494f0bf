# Two-stage phase buffer for matching and the top band

The phase buffer `pll_buf` is now two inverters. The first (pfet/nfet 3.8/2 um) is the only device
on the ring node and drives the output stage (6.2/3 um, hvt pfets) and the tap inverter (0.84/0.42
um). Out and tap therefore follow in, and `ip/pll_core.spice` takes ph(k) from n(k). The benches
`bench/phases.py` and `bench/dev/buf_ring.sp` were rewired in the same way, while the other decks
already fed buffer k from ring node k. `bench/buf_match.sp` now pairs each output edge with the input
edge of the same direction, and `bench/vco_top.sp` holds a copy of the new buffer with estimated wire.

Two stages make a rising output pass the first nfet and the output pfet, and a falling output the
first pfet and the output nfet. Each path holds one device of each kind, so a process corner moves
both delays alike. The first stage is wide because its threshold offsets against the ring's slow edge
set most of the spread between phases, and its nfet is strong against its pfet because that keeps
rising against falling delay within a few picoseconds across the corners. The hvt output pfets move
the ff_cold figure to the other two.

## Sizes tried

Each line gives rising minus falling delay in ps on the schematic, from `signoff sim -j 1
signoff/buf.toml match --corner tt,ss_hot,ff_cold --schematic` (some with `-j 3`) in a copy of the tree with
`ip/pll_buf.spice` edited and the deck's pairing as above. The tap inverter is 0.84/0.42 um in
every line.

| First stage | Output stage | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 3/1.5 | 6.2/3 | -11.03 | -9.70 | -15.90 |
| 3.6/1.5 | 6.2/3 | -2.30 | 0.72 | -7.15 |
| 3/2 | 6.2/3 | -24.09 | -25.76 | -27.16 |
| 2.4/1.33 | 6.2/3 | -16.55 | -16.25 | -21.42 |
| 3.6/1.5 | 6.2/3, hvt pfet | 9.66 | 15.57 | 10.55 |
| 3.6/2 | 6.2/3, hvt pfet | -3.55 | -0.97 | -0.73 |
| 2.4/1.33 | 6.2/3.2, hvt pfet | -2.28 | 1.87 | -1.81 |
| 3.8/2 (drawn) | 6.2/3, hvt pfet | -1.17 | 1.87 | 1.56 |
| 3.8/2.6 | 6.2/3.6, hvt pfet | -6.74 | -4.43 | -2.61 |
| 4.2/3 | 6.2/4.2, hvt pfet | -4.06 | -0.84 | 2.24 |
| 3.8/2.6 | 6.2/3.6, pfet length 0.22 | 0.72 | 0.98 | -3.21 |

With standard pfets in the output stage, ff_cold stays 3 to 5 ps below tt whatever the widths, and
every width that moves tt also moves ss_hot 1.2 to 1.3 times as far. The hvt output pfet lifts
ff_cold by about 5 ps more than tt. A pseudo-differential first stage was also tried: two 1.5/0.75
um inverters on n(k) and n(k+4), a 0.84/0.42 um cross-coupled pair between their outputs and the
6.2/3 um output stage (`in inb out tap`). It gave -12.29, 5.83 and -16.03 ps and was not pursued.
For the same load on each ring node it halves each inverter, so the offset that the doubled slew
removes comes back in the smaller devices.

## Delay spread of one buffer

A configuration outside the project (the corners and deck of `signoff/buf.toml`, with two rows of
40 mismatch samples at tt on `rise_delay_ps` and `fall_delay_ps`) gave the standard deviation of one
schematic buffer's delay. The ring stage of the deck has mismatch as well, but the delay is taken
from its own node.

| First stage | Output stage | rising (ps) | falling (ps) |
|---|---|---|---|
| 3.8/2 (drawn) | 6.2/3, hvt pfet | 1.24 | 0.81 |
| 3.8/3 | 6.2/3, hvt pfet | 0.94 | 0.83 |
| 5/2 | 6.2/3, hvt pfet | 1.26 | 0.71 |
| 2.5/2.5 | 6.2/3, hvt pfet | 1.04 | 1.08 |
| 3.8/2 | 9.3/3, hvt pfet | 1.23 | 0.88 |
| 3.8/2 | 4.1/2, hvt pfet | 1.32 | 0.91 |
| 3.8/2 | 6.2/3 | 1.20 | 0.81 |
| 5.7/3 | 9.3/4.5, hvt pfet | 0.92 | 0.64 |

The rising delay follows the first nfet and the falling delay the first pfet, each about as the
inverse square root of its area. The output stage adds little.

## Phase spacing probes

`signoff sim -j 2 signoff/pllsch.toml phases --corner tt --samples 6`, in copies of the tree where
`signoff/pllsch.toml` was `signoff/pll.toml` without the buffer's `[[cell]]` entry, so the ring was
extracted and the buffer a schematic:

| First stage | Output stage | 6 samples (ps) | no mismatch (ps) |
|---|---|---|---|
| 3.6/1.5 | 6.2/3 | 5.11 to 7.70 | 2.64 |
| 3.4/2.4 | 6.2/3, hvt pfet | 3.50 to 5.94 | 2.51 |

Without mismatch the worst spacing is always the rising ph3 to ph4 spacing (158.8 to 158.9 ps),
with the falling ph7 to ph0 spacing next (158.2 to 158.4 ps). The same deck with a divider and its
wire on every tap, not only on tap0, gave 158.85 and 158.78 ps for these two spacings with the 3.6/1.5
um buffer (2.62 ps, `signoff sim -j 1 signoff/pllsch.toml phases --corner tt --samples 0` with
`bench/phases.py` edited in the copy), so this offset comes from the ring and not from the divider's
load.

## Drawn buffer

`layout/pll_buf.tcl` now draws four columns: the two output fingers (hvt pfet 3.1 um, nfet 1.5 um
each), the first stage and the tap stage. The lower metal2 track (4.6 um) carries mid from the first
stage's drain to the gates of the output and tap stages. The upper track (5.2 um) carries out between
the output drains and holds the in pin on the first stage's gate and the tap pin on the tap drain.
One hvt implant covers both output pfets. The cell is 5.525 x 10.85 um (59.95 um2), and
`layout/checks/pll_buf_row.tcl` abuts eight cells on that pitch. The ring node carries 0.77 fF of
extracted wire (0.28 fF to vssa, 0.24 fF to mid, 0.19 fF to vdda, 0.05 fF to out). The planted
fault `tests/faults/buf_out_via_open.patch` was remade for the new script and still removes the via
from the first output finger to the out track.

Commands, on commit "Phase buffer in two stages, 3.8/2 um first stage and 6.2/3 um output with hvt
pfets, so each phase follows its own ring node; layout, row check, fault patch, core wiring and
bench decks to match", after `make layout`:

```
signoff extract signoff/buf.toml pll_buf
python3 -m pytest -q tests/test_buf_row.py tests/test_buf_match.py
signoff run signoff/buf.toml -j 3
```

Magic's DRC found no error in the cell or in the row of eight, LVS and the fault stage passed, and
the run ended in SIGNOFF PASS.

| Figure (ps, extracted) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising minus falling delay (row rise_fall_match, at most 2 in magnitude) | -0.79 | 1.47 | 1.22 |
| rising, falling delay | 118.53, 119.32 | 143.64, 142.17 | 103.55, 102.33 |
| ring-stage node rising, falling edge, 20 to 80% | 116.6, 104.2 | 104.5, 110.7 | 126.3, 109.0 |
| output rising, falling edge, 20 to 80% | 56.6, 35.7 | 67.1, 47.2 | 55.4, 28.6 |

The output edges were read after the deck's output-edge measures moved to 3.5 ns (commit "Buffer
match deck reads the output edges from 3.5 ns; layout picture of the two-stage buffer"), with
`signoff run signoff/buf.toml -j 1`, which again ended in SIGNOFF PASS with the same three delays.

## Top band

On the same commit as the sign-off, after `make layout`:

```
signoff sim -j 2 signoff/pll.toml bands --corner ss_hot --out build/signoff/bands-ss_hot
signoff run signoff/vco.toml -j 1
```

The bands bench simulates the extracted ring and buffers and the bias schematic. `signoff/vco.toml`
runs its own deck, `bench/vco_top.sp`, on the extracted ring with schematic copies of the buffer and
estimated wire (1 fF on in, 4 fF on mid, 3 fF on out, 0.5 fF on tap). It ended in SIGNOFF PASS.

| Figure (MHz) | ss_hot, -40 C | ss_hot, 105 C |
|---|---|---|
| vco_top_mhz (bands, row band_top at least 800) | 836.51 | 857.45 |
| vco_bottom_mhz (bands, row band_bottom at most 500) | 184.64 | 195.81 |
| band_overlap_pct (bands, row at least 10) | 51.93 | 52.33 |
| top_band_mhz (`signoff/vco.toml`, row at least 800) | 835.44 | 856.51 |

Band 15 at -40 C falls from 868.75 MHz with the three-stage buffer to 836.51 MHz, 4.6% above 800 MHz.
The same bench with the 3.6/1.5 um first stage and 6.2/3 um output stage as schematics, in a copy of
the tree, gave 847.29 and 868.44 MHz. `signoff/vco.toml` gave 1086.45 and 1041.87 MHz at tt and 1387.9
and 1210.43 MHz at ff_cold (-40 and 105 C).

## Phase spacing on the drawn buffer

On the same commit, after `make layout`:

```
signoff sim -j 2 signoff/pll.toml phases --corner tt --samples 20 --out build/signoff/phases-tt20
signoff sim -j 1 signoff/pll.toml phases --corner ss_hot --samples 0 --out build/signoff/phases-ss_hot
signoff sim -j 1 signoff/pll.toml phases --corner ff_cold --samples 0 --out build/signoff/phases-ff_cold
```

Ring and buffers are extracted, and the divider and mux loads are schematics.

| Figure | tt, 20 samples | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| spacing_error_ps (rows phase_spacing and phase_spacing_corners, at most 8) | 2.677 to 9.622 | 2.551 | 3.527 | 1.426 |
| worst spacing | 165.86 ps, rising ph3 to ph4, sample 6 | 158.79 ps, rising ph3 to ph4 | 159.78 ps, rising ph3 to ph4 | 157.68 ps, rising ph3 to ph4 |
| band, vctrl | 13, 0.8165 to 0.8436 V | 13, 0.8339 V | 15, 0.8074 V | 9, 0.9524 V |

phase_spacing is missed by sample 6 alone. The 20 samples gave 2.677, 3.975, 5.318, 5.230, 3.497,
9.622, 4.154, 3.758, 7.754, 5.619, 4.568, 4.548, 7.322, 5.676, 3.611, 4.364, 4.573, 5.506, 3.863 and
5.502 ps. In sample 6 the rising spacings ph3 to ph4 and ph0 to ph1 are 165.86 and 160.26 ps, while
the falling ones stay within 5.4 ps. The standard deviation of each spacing over the 20 samples is 1.60
to 2.94 ps for rising edges and 1.51 to 2.30 ps for falling edges. With one buffer's 1.24 and 0.81 ps,
about 1.4 ps (rising) and 1.5 ps (falling) of each spacing's spread is left for the ring. The ring's
share and its 2.55 ps offset at ph3 to ph4 leave about 0.7 ps for each buffer's rising delay, which
would need about three times the drawn first nfet's gate area on the ring node.

## A larger first stage

To show what the row costs in speed, a copy of the tree with the same `signoff/pllsch.toml` ran a
buffer scaled by about 1.5 (first stage 5.7/3 um, output stage 8.7/4.5 um with an hvt
pfet, tap 0.84/0.42 um) as a schematic on the extracted ring. On the buffer deck it gave -2.36, 1.29
and 0.35 ps of rising minus falling delay (schematic), and 0.92 ps rising and 0.64 ps falling of
delay spread for 5.7/3 um with a 9.3/4.5 um output stage. It was not drawn.

```
signoff sim -j 2 signoff/pllsch.toml phases --corner tt --samples 20 --out build/ph20
signoff sim -j 1 signoff/pllsch.toml bands --corner ss_hot --at temp=-40 --out build/bd
```

| Figure | drawn 3.8/2 um, extracted | 5.7/3 um, schematic |
|---|---|---|
| phase_spacing, worst of 20 samples at tt | 9.622 ps (sample 6) | 5.510 ps (sample 6) |
| phase_spacing, other 19 samples | 2.677 to 7.754 ps | 2.495 to 5.492 ps |
| spacing without mismatch at tt | 2.551 ps | 2.425 ps |
| band 15 at vc_hi, ss, 1.71 V, -40 C | 836.51 MHz | 822.58 MHz |

The larger stage meets phase_spacing with margin, and band_top still holds 800 MHz, but only 2.8%
above it on a schematic buffer, where the extracted cell adds wire. The drawn cell keeps the 3.8/2 um
stage, which leaves the top band nearer the 840 MHz kept as margin at ss, 1.71 V, -40 C.

## Drawn 5.6/3 um first stage

The first stage was then drawn at 5.6/3 um, the pfet and the nfet each in two fingers (2.8 and 1.5
um), and the output nfet narrowed to 2.8 um (two 1.4 um fingers) to hold rising against falling
delay. The output pfets (hvt, 6.2 um) and the tap inverter are unchanged. `layout/pll_buf.tcl` now
draws five columns: the two output fingers, the two first-stage fingers and the tap stage. The in pin
joins the two first-stage gates on the upper metal2 track, and the lower track carries mid from both
first-stage drains. The cell is 6.775 x 10.85 um (73.51 um2), and the row check abuts eight cells
on that pitch. The ring node now carries 1.46 fF of extracted wire (0.52 fF to mid, 0.53 fF to vssa,
0.36 fF to vdda, 0.05 fF to out) and mid 5.28 fF. The planted fault was remade for the new script
and still removes the via from the first output finger to the out track. `bench/vco_top.sp` holds the
new sizes, with 1.5, 5.3, 3.4 and 0.65 fF of estimated wire on in, mid, out and tap.

Sizes were chosen on the schematic first (`signoff sim -j 3 signoff/buf.toml match --corner
tt,ss_hot,ff_cold --schematic`), then on the drawn cell (`make layout`, then the same command without
`--schematic`) with the finger widths of the script and the schematic edited together. The figures
are rising minus falling delay in ps. The output pfet is hvt in every line.

| First stage | Output stage | Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 5.7/3 | 6.2/3 | schematic | -0.81 | 2.35 | 2.44 |
| 5.6/3 | 6.2/3 | schematic | -1.49 | 1.52 | 1.85 |
| 5.7/3.1 | 6.2/3 | schematic | -2.09 | 0.85 | 1.26 |
| 5.7/3 | 6.2/2.9 | schematic | -1.75 | 1.16 | 1.66 |
| 5.7/3 | 8.7/4.5 | schematic | -2.36 | 1.29 | 0.35 |
| 5.6/3 | 6.2/3 | extracted | 0.90 | 4.69 | 0.40 |
| 5.6/3.2 | 6.2/3 | extracted | -2.00 | 1.05 | -2.09 |
| 5.6/3 | 6.2/2.9 | extracted | -0.23 | 3.13 | -0.48 |
| 5.6/3 | 6.4/2.9 | extracted | -1.68 | 1.35 | -0.76 |
| 5.5/3 | 6.2/2.8 | extracted | -2.21 | 0.50 | -2.12 |
| 5.6/3 (drawn) | 6.2/2.8 | extracted | -1.42 | 1.46 | -1.40 |

On the drawn cell ss_hot sits 2.9 to 3.8 ps above tt and ff_cold, where the schematic put ff_cold
highest, because mid's wire slows the output stage most at ss_hot.

Commands, on commit "Phase buffer first stage 5.6/3 um in two fingers each, output nfet 2.8 um, cell
6.775 um wide; row check pitch and fault patch follow the new script", after `make layout`:

```
python3 -m pytest -q tests/test_buf_row.py tests/test_buf_match.py
signoff run signoff/buf.toml -j 3
```

Magic's DRC found no error in the cell or in the row of eight, LVS matched, the planted fault failed
LVS as it should, and the run ended in SIGNOFF PASS.

| Figure (ps, extracted) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising minus falling delay (row rise_fall_match, at most 2 in magnitude) | -1.42 | 1.47 | -1.40 |
| rising, falling delay | 109.94, 111.36 | 134.45, 132.99 | 94.88, 96.28 |
| ring-stage node rising, falling edge, 20 to 80% | 122.7, 108.8 | 111.5, 117.4 | 131.8, 112.9 |
| output rising, falling edge, 20 to 80% | 55.6, 35.6 | 65.6, 47.6 | 54.6, 28.4 |

On the same commit, after `make layout`, with `bench/vco_top.sp` as in the next commit ("Band deck's
copy of the phase buffer takes the new sizes and the extracted cell's wire"), which only
`signoff/vco.toml` reads:

```
signoff sim -j 2 signoff/pll.toml bands --corner ss_hot --out build/signoff/bands-ss
signoff sim -j 1 signoff/pll.toml phases --corner ss_hot --samples 0 --out build/signoff/phases-ss_hot
signoff sim -j 3 signoff/pll.toml phases --corner tt --samples 20 --out build/signoff/ph20
signoff sim -j 1 signoff/pll.toml phases --corner ff_cold --samples 0 --out build/signoff/phases-ff_cold
signoff run signoff/vco.toml -j 2
```

Ring and buffers are extracted, the bias, divider and mux loads are schematics.

| Figure (MHz) | ss_hot, -40 C | ss_hot, 105 C |
|---|---|---|
| vco_top_mhz (bands, row band_top at least 800) | 813.10 | 832.55 |
| vco_bottom_mhz (bands, row band_bottom at most 500) | 182.94 | 193.93 |
| band_overlap_pct (bands, row at least 10) | 53.44 | 53.87 |
| top_band_mhz (`signoff/vco.toml`, row at least 800) | 813.90 | 833.58 |

| Figure | tt, 20 samples | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| spacing_error_ps (rows phase_spacing and phase_spacing_corners, at most 8) | 2.539 to 6.516 | 2.376 | 3.356 | 1.347 |
| worst spacing | 162.77 ps, falling ph7 to ph0, sample 6 | 158.63 ps, rising ph3 to ph4 | 159.61 ps, rising ph3 to ph4 | 157.60 ps, rising ph3 to ph4 |
| band, vctrl | 13, 0.8792 to 0.9199 V | 13, 0.9055 V | 15, 0.8866 V | 9, 1.0910 V |

The 20 samples gave 3.870, 2.716, 4.752, 4.125, 4.135, 6.516, 4.185, 3.917, 6.326, 4.118, 2.601,
4.062, 3.874, 3.858, 4.686, 2.539, 4.695, 5.032, 3.522 and 4.729 ps. Both phase_spacing and band_top
are met. Band 15 at -40 C falls from 836.51 to 813.10 MHz, 1.6% above 800 MHz and 9.5 MHz below the
schematic probe of the larger stage. The drawn cell puts 0.69 fF more wire on each ring node than the
3.8/2 um cell.
The lock point moves up in vctrl by 0.07 V at tt, 0.08 V at ss_hot and 0.14 V at ff_cold, since
the ring is slower at every code.

## Tests

`python3 -m pytest -q tests -x -k "buf or ring or phase"` passed 44 tests, and `python3 -m pytest -q
tests` passed all 320. With the 5.6/3 um stage, `python3 -m pytest -q tests` passed all 321.

## Not run

The blocks, loop and bandhold benches were not run, and the bands bench ran at ss_hot only, also for
the 5.6/3 um stage. The buffer's delay spread was not measured again on the drawn 5.6/3 um cell. The
model's parameters, the start-up table and the package includes were not made again, so the model's
buffer noise and the power figures predate the two-stage buffer. The divider now takes its clock from
a tap that follows n0, where it followed n4 before, so it counts the opposite edge of the ring.
