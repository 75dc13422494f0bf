# Pump with pfet down legs, block and loop runs

The pump's down current now comes from cascoded pfet legs, trimmed like the up legs and steered into the nfet mirror input b, so that each path passes one mirror and the standby keeps both on. The up mirror's cascode follower runs at one unit and its cascodes are 12 um wide. Every figure below is from schematic netlists.

## Block bench

Run: `signoff sim signoff/pll.toml blocks --corner CORNER` at tt, ss_hot and ff_cold. The pulse transfer is measured at the trim calibration chooses at each corner (tt 6, ss_hot 5, ff_cold 7), with the receiver, divider, filter and wire loads of `pll_core`. The pump part took under 2 minutes of wall time on two workers at each corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cp_idle_pct, worst of trims 0, 7, 15 at -40 and 105 C | 0.0222 | 0.0119 | 0.0649 |
| cp_mismatch_pct, same points, over the window | 6.09 | 9.15 | 6.36 |
| cp_window_pct | 2.77 | 2.56 | 3.03 |
| cp_unit_up_ua at vc_mid, own temperature, trim in use | 5.009 | 3.947 | 6.326 |
| cp_unit_dn_ua | 5.024 | 3.939 | 6.439 |
| cp_idle_mid_na | 0.258 | 0.147 | 0.428 |
| cp_zero_offset_ps | 3.93 | -15.46 | 2.18 |
| cp_pulse_gain | 0.977 | 1.069 | 0.937 |
| cp_settle_cycles, after -600 ps and +600 ps steps | 2, 1 | 2, 1 | 1, 1 |
| cp_static_uw | 56.3 | 41.8 | 76.0 |

The worst mismatch at tt and ss_hot lies at trim 15 and -40 C, where b rises near 1 V and the pfet legs keep about 0.4 V, and at ff_cold it lies at trim 0 and 105 C. At the trims in use it is 1.5% to 5%. Even the worst figure, with the detector's reset overlap of 241 ps at ss_hot, is worth only 22 ps of static offset. The same bench with the previous pump gave cp_idle_pct 0.026, cp_mismatch_pct 4.6 and cp_window_pct 1.45 at tt.

## Closed loop

The loop bench script of the commit "Ladder taps vc_ml and vc_mh at 0.42 and 0.52 of vdda" was run as development decks under `build/pump/`, on the same corner model files and the leaf netlists of the working copy, not through signoff.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settled_before_step | 1 | 0 | 1 |
| static_phase_error_ps, worst of before and after the step | 4.55 | 28.95 | 1.35 |
| phase_offset_before_step_ps | 4.56 | -29.19 | 1.32 |
| phase_offset_ps, after the step | -1.06 | -16.14 | 1.35 |
| offset_drift_ps, after the step | 2.94 | 0.03 | 0.01 |
| trim_code | 6 | 5 | 7 |
| run time, one thread | 7.8 min | 7.3 min | 8.1 min |

The loop with the previous pump sat at -43.4, -110.4 and -12.3 ps. The bench's zero offset lies within 1 ps of each settled loop offset (tt before the step, ss_hot after it, ff_cold both). At ss_hot the loop had not settled before the step (drift 4.6 ps over 20 cycles), so its -29 ps there is not a static figure.

## Development runs

The sizing was found with development decks under `build/pump/dev/` on the same model files. The failures met on the way are recorded in the notes on the down source steering headroom, the pfet leg model bins, the up cascode follower slew and the down dummy width.
