# Pump layout, sign-off and extracted figures

The pump is drawn by `layout/pll_cp.tcl` through `make layout`, which leaves `build/layout/pll_cp.gds`. Every device is a single finger from the kit's generators, and the wider schematic devices are repeated units that LVS merges back. Before the layout the nfet up legs xu2, xu3 and xu4 became repeated 4 um units in the schematic, twelve shorted row dummies were added to it, and its estimated wire capacitors were removed (see the note on the up legs drawn as units).

## Sign-off

Run: `signoff run signoff/cp.toml`, which took 5 to 7 s of wall time (four runs) and ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no error |
| LVS | unique match, 73 devices and 43 nets on each side after merging |
| Area | 11030 um2 (83.2 um by 132.4 um) |
| Extracted wiring capacitance | 1247 fF |

The row `current_mismatch` is the up against the down current into vctrl held at 0.47 vdda, trim 4, with the switch levels and trim bits fed through 2 kohm and iref sunk by a res_high_po of 1 by 770 um (`bench/cp_match.sp`). The limit is 8%. The schematic figures come from `signoff sim signoff/cp.toml match --corner CORNER --schematic`.

| Corner | Up, extracted | Down, extracted | Mismatch, extracted | Up, schematic | Down, schematic | Mismatch, schematic |
|---|---|---|---|---|---|---|
| tt | 22.079 uA | 23.294 uA | 5.35% | 22.102 uA | 23.264 uA | 5.12% |
| ss_hot | 18.364 uA | 19.310 uA | 5.02% | 18.375 uA | 19.297 uA | 4.89% |
| ff_cold | 27.281 uA | 28.871 uA | 5.67% | 27.323 uA | 28.826 uA | 5.35% |

The schematic before the up legs became units gave 0.25%, 1.66% and 0.13% on the same bench.

## Extracted node capacitance

Wiring capacitance from `signoff extract signoff/cp.toml pll_cp`, to every other net.

| Net | Capacitance | Net | Capacitance |
|---|---|---|---|
| vctrl | 13.3 fF | a | 40.5 fF |
| up | 3.2 fF | b | 44.0 fF |
| upb | 3.4 fF | xu | 13.4 fF |
| dn | 3.8 fF | du | 19.7 fF |
| dnb | 4.0 fF | xd | 28.7 fF |
| iref | 35.7 fF | dd | 21.0 fF |
| vbn | 59.0 fF | o1, o2 | 12.6 fF, 9.9 fF |

## Pulse transfer

The pulse sweep deck that the `blocks` bench wrote at tt (trim 4) was rerun with plain `ngspice -b` under `build/cp/pulse/`, once on the schematic cells and once with the extracted pump in place of the schematic one, and evaluated with the bench's own functions. These are development runs at tt only.

| Pump | Zero of charge per cycle | Slope | Charge at zero offset |
|---|---|---|---|
| schematic | -29.3 ps | 24.4 uA | 0.71 fC |
| extracted | -0.9 ps | 32.4 uA | 0.08 fC |

Against the bench's DC current of 24.6 uA at that trim, the extracted slope is a pulse gain near 1.32, where the schematic gives 0.99. The earlier layouts that led here are listed in the note on the switch wiring.

## Block bench on the schematic

Run: `signoff sim signoff/pll.toml blocks --corner tt`, schematic pump with the up legs as units, 6 min 51 s of wall time on two workers.

| Figure | Value |
|---|---|
| cp_mismatch_pct, worst over trims, temperatures and the window | 8.02 |
| cp_window_pct | 2.49 |
| cp_idle_pct | 0.0222 |
| cp_unit_up_ua, cp_unit_dn_ua at trim 4 | 4.780, 5.048 |
| cp_zero_offset_ps | -29.25 |
| cp_pulse_gain | 0.992 |
| cp_settle_cycles | 2 |
| bandwidth_mhz, N = 5 to 8 | 4.096, 2.753, 2.939, 3.315 |
| phase_margin_deg, worst | 56.99 |
| relock_us | 1.63 |

The same bench on the pump with single wide up legs gave cp_mismatch_pct 6.09 and cp_zero_offset_ps 3.93 at tt (record "Pump with pfet down legs, block and loop runs", section Block bench).
