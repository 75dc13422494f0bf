# Folded ring layout runs

`layout/pll_vco.tcl` now draws the ring in folded order: the four differential stages in the order
0, 3, 1, 2, every link within two stage pitches, each run padded to one length and grounded dummies
filling the channel rows (`doc/failures/vco-layout-node-wire.md`). The schematic `ip/pll_vco.spice`
is unchanged, so the devices are still the doubled ones of the long-row layout. Every figure below
is from the extracted ring and buffers with the other blocks as in `signoff/pll.toml`, one bench at
one corner, each run pinned to one core beside two or three other runs. The runs are of commit
831c70d and its parents, which are not on the main line, since the folded layout alone lost band
hold at ss (last table).

## Cell

| Figure | Long row | Folded |
|---|---|---|
| wire on each node, `signoff sim signoff/pll.toml wire` | 55.8 to 56.9 fF | 23.02 to 23.62 fF, 2.53% apart |
| top row of `signoff/vco.toml`, ss_hot at -40 C | 813.9 MHz | 918.53 MHz |
| systematic phase spacing, `phases --corner tt --samples 0` | 2.376 ps | 1.135 ps |
| `signoff run signoff/vco.toml` | SIGNOFF PASS | SIGNOFF PASS (both DRC decks, LVS, the via fault caught) |

## Benches

| Command | Rows | Figures |
|---|---|---|
| `signoff sim signoff/pll.toml bands --corner tt` | band_top, band_bottom, band_overlap met | top 1128.64 MHz (105 C), bottom 291.99 MHz (-40 C), overlap 51.41% |
| `signoff sim signoff/pll.toml drift --corner tt` | bank_drift met | at most 0.0002% |
| `signoff sim signoff/pll.toml blocks --corner tt` | every row met but dll_settle, which is not built | loop_bandwidth 2.637 to 3.604 MHz, phase_margin 55.31 deg, jitter 2.606 ps, relock 1.85 us |
| `signoff sim signoff/pll.toml bandhold --corner tt` | band_hold and vmon_no_trip met; the drift and to-trip rows missed as before | band_hold 2.64%, vmon_no_trip 162.46 mV, loop_bandwidth_drift 1.82 to 7.643 MHz, phase_margin_drift 43.46 deg |
| `signoff sim signoff/pll.toml bandhold --corner ff_cold` | band_hold, the drift rows missed as before; vmon_no_trip and the to-trip rows not measured as before | band_hold -8.07%, loop_bandwidth_drift 1.728 to 10.131 MHz, phase_margin_drift 40.11 deg |
| `signoff sim signoff/pll.toml loop --corner tt` (step at 1.15 us) | every row met | band 12, trim 5, static phase error 15.799 ps, spur -72.39 dBc, power 7.3173 mW, model error 12.02%, 20.1 minutes |
| `signoff sim signoff/pll.toml loop --corner ss_hot` (step at 1.15 us) | model_agreement not measured | band 14, trim 4, static phase error 50.616 ps, the offset moved 2.52 ps over the 20 cycles before the step, so the model comparison did not run |
| `signoff sim signoff/pll.toml bandhold --corner ss_hot` (cores 2 and 7) | band_hold missed, vmon_no_trip not measured, both met on the long-row layout | band_hold -0.41% (800 MHz stored hot in band 14, trim 4) and -0.15% (700 MHz in band 13), loop_bandwidth_drift 1.604 to 5.878 MHz, phase_margin_drift 45.27 deg |

The first band-hold run at ss_hot, pinned to one core, stopped at the bench's 15-minute limit and
gave no figure. The ss_hot band-hold result keeps the folded layout off the main line
(`doc/failures/vco-folded-band-hold-ss.md`).

## Loop with the step at 1.45 us

| Command | Rows | Figures |
|---|---|---|
| `signoff sim signoff/pll.toml loop --corner tt` | every row met | band 12, trim 5, static phase error 16.422 ps, spur -72.53 dBc, power 7.3172 mW, model error 12.49%, 22.6 minutes |
| `signoff sim signoff/pll.toml loop --corner ss_hot` | every row met | band 14, trim 4, static phase error 53.104 ps, offset drift before the step -0.869 ps, spur -78.84 dBc, power 5.7128 mW, model error 4.49%, 21.9 minutes |
| `signoff sim signoff/pll.toml loop --corner ff_cold` (step at 1.15 us) | every row met | band 8, trim 6, static phase error 4.765 ps, spur -69.84 dBc, power 10.2543 mW, model error 6.28%, 21.4 minutes |

## Phase spacing under mismatch

`signoff sim signoff/pll.toml phases --corner tt` was stopped after 16 of its 20 mismatch samples,
to free the cores: they gave 2.136 to 4.762 ps against 2.539 to 6.516 ps for the 20 samples on the
long-row layout. The nominal run had not printed when it was stopped.
