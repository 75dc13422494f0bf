# Tapered phase buffer

The phase buffer `pll_buf` is three inverters in a row. The first (pfet/nfet 0.84/0.42 um) is the only device on the ring node, the second (2.6/1.3 um) drives the output stage, and the output stage keeps its 6.2/3 um in two fingers of 3.1/1.5 um. The tap inverter (0.84/0.42 um) is driven from the first stage's output (mid), so the tap follows the input and out stays its complement.

The drawn ring with the drawn single-stage buffer ran band 15 at vc_hi at 799.8 MHz at ss, 1.71 V and -40 C, below the 800 MHz that the top band must reach (doc/failures/buf-ring-load.md). A plain-ngspice probe on the extracted ring with schematic buffers, whose deck is not part of the project, gave 833.3 MHz with the output inverter halved and 861.7 MHz with a three-stage taper whose first stage was 1.0/0.5 um. The taper keeps the output stage at full size. The first stage is the old first tap stage, since it loads the ring less than 1.0/0.5 um and the match figures below are as good.

## Layout

`layout/pll_buf.tcl` places five columns: the two output fingers, the second stage, the first stage and the tap stage. The channel still holds two metal2 tracks. The lower one (4.6 um) carries the second stage's output (drive) to both output gates, then the in pin on the first stage's gate, then the tap pin. The upper one (5.2 um) carries out between the two output drains, then mid from the first stage's drain to the gates of the second and tap stages. The cell grew from 5.625 to 6.775 um wide (73.51 um2), and `layout/checks/pll_buf_row.tcl` abuts eight cells on the new pitch. The extracted wire on the ring node is 0.64 fF (0.28 fF to vssa, 0.19 fF to mid, 0.11 fF to vdda, 0.05 fF to drive), against 2.04 fF before.

The planted fault `tests/faults/buf_out_via_open.patch` was remade for the new line numbers. It still removes the via from the first output finger to the out track.

## Sign-off of the buffer

Commands, on commit "Buffer match deck pairs each output edge with its own input edge when the delay passes the window start":

```
make layout
signoff extract signoff/buf.toml pll_buf
python3 -m pytest -q tests/test_buf_row.py tests/test_buf_match.py
signoff run signoff/buf.toml -j 1
```

Magic's DRC found no error in the cell or in the row of eight, LVS reported "8 devices and 5 ports match", and the fault was "caught by lvs:pll_buf: ... 8 nets in the layout, 7 in the schematic". The run ended in SIGNOFF OPEN with `rise_fall_match` as its only failure.

The first run reported 1241 to 1274 ps for `rise_fall_match`. The taper's delay is 170 to 280 ps, so at the start of the deck's measuring window (3.2 ns) the first output edge belonged to the previous input edge. `bench/buf_match.sp` now takes each delay modulo the 1.25 ns period, and `tests/test_buf_match.py` has a case with 280 and 290 ps delays whose rising output lands before its input edge in the window.

| Figure (ps, extracted) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising minus falling delay | 10.64 | -8.59 | 24.06 |
| rising, falling delay | 225.29, 214.64 | 273.09, 281.68 | 193.23, 169.17 |
| output rising, falling edge 20 to 80% | 46.8, 37.5 | 56.9, 49.8 | 39.7, 29.7 |

The single-stage buffer gave 12.33, 4.78 and 19.49 ps extracted. The row (at most 2 ps) stays open.

## Sizes tried for the match row

Each line is rising minus falling delay on the schematic (`signoff sim -j 1 signoff/buf.toml match --corner C --schematic` in a copy of the tree with the first and second stages of `ip/pll_buf.spice` edited), with the rising delay in parentheses. The output stage is 6.2/3 um in every line.

| First stage | Second stage | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.84/0.42 (drawn) | 2.6/1.3 | 9.04 (185) | -5.50 (223) | 19.40 (159) |
| 1.0/0.5 | 2.6/1.3 | 8.06 (175) | -1.80 (210) | 20.13 (153) |
| 1.2/0.42 | 2.6/1.3 | -14.79 (164) | -36.63 (196) | 1.00 (142) |
| 0.84/0.6 | 2.6/1.3 | 30.81 (187) | 30.81 (226) | 36.15 (160) |
| 0.84/0.8 | 2.6/1.3 | 47.40 (189) | 52.28 (229) | 48.23 (162) |
| 0.84/0.42 | 2.6/2.0 | -9.43 (178) | -32.11 (213) | 5.81 (155) |
| 0.84/0.42 | 2.0/1.3 | -5.90 (177) | -23.52 (212) | 6.26 (152) |
| 0.84/0.6 | 2.6/2.6 | 5.83 (179) | -3.76 (213) | 17.52 (156) |
| 0.84/0.6 | 2.0/2.0 | -1.39 (172) | -11.42 (205) | 10.20 (149) |
| 0.84/0.6 | 1.3/1.0 | -4.50 (175) | -10.02 (213) | 2.84 (149) |
| 0.84/0.8 | 1.3/1.3 | -1.62 (171) | -7.98 (205) | 4.99 (147) |
| 0.84/0.8 | 1.45/1.3 | 7.37 (173) | 3.02 (208) | 13.14 (148) |
| 0.84/0.8 | 1.3/1.0 | 9.76 (178) | 8.32 (216) | 13.28 (151) |
| 0.84/1.0 | 2.0/1.3 | 40.67 (183) | 43.87 (221) | 41.89 (157) |
| 0.5/0.42 | 2.6/1.3 | 59.58 (233) | 61.75 (287) | 53.93 (192) |

A stronger first-stage nfet brings the three corners together, but moves them all towards a later rising output. A stronger second-stage nfet or a weaker second-stage pfet moves them back and spreads them again, so no line holds 2 ps at every corner. The 0.84/0.8 um first stage with a 1.3/1.3 um second stage gave the smallest worst case (7.98 ps), at 0.38 um more nfet gate on the ring node. It was neither drawn nor run in the bands bench, and the drawn sizes are the first line.

## Top band

Commands, on commit "Phase buffer tapered to three stages so only a small first stage loads the ring node" (the commits after it change no circuit or layout):

```
make layout
signoff sim -j 1 signoff/pll.toml bands --corner ss_hot --out build/signoff/bands-ss_hot
```

The bench simulates the extracted ring and buffers and the bias schematic. It met its three rows at both temperature ends.

| Figure (MHz) | ss_hot, -40 C | ss_hot, 105 C |
|---|---|---|
| vco_top_mhz (band 15 at vc_hi, row band_top at least 800) | 868.75 | 892.17 |
| vco_bottom_mhz (row band_bottom at most 500) | 186.87 | 198.3 |
| band_overlap_pct (row at least 10) | 49.97 | 50.33 |

Band 15 at -40 C rose from 799.8 MHz with the single-stage buffer to 868.75 MHz, 8.6% above 800 MHz.

`signoff sim -j 1 signoff/pll.toml bands --corner tt --out build/signoff/bands-tt` met the same three rows. It gave 1132.2 and 1087.5 MHz for `vco_top_mhz` at -40 and 105 C (1048 and 971.06 MHz with the single-stage buffer), 278.36 and 275.01 MHz for `vco_bottom_mhz`, and 50.44 and 51.21% for `band_overlap_pct`.

## Not run

The phases bench was not run, so the spacing rows were not checked with the new buffer. The tap stage now shares mid with the second stage, so the divider's load on ph0's tap reaches ph0's own path through the tap stage's gate-drain overlap (it no longer reaches the ring node). The pump, loop and blocks benches and the ff_cold bands bench were not run. The model's buffer noise and the power figures predate the taper.
