# Zero offset of the drawn detector and pump at low trim

The pulse bench drives the drawn detector and pump from the receiver and divider as in `pll_core`, holds the detector-input offset for three cycles at each of -150 to +150 ps, and fits the charge per cycle against the measured offset within 100 ps (`pulse_sweep` of bench/pump.py). The zero offset is the offset at which the charge per cycle is zero, and the slope is the charge per cycle per second of offset. Every figure below comes from the detector and pump extracted from the layout of `make layout` at commit 909202a, with the other blocks as schematics, unless a row says otherwise.

The development runs used copies of `signoff/pll.toml` under build/dev/ (not committed) whose bench ran `python3 bench/pump.py --low-trim --trims 1,2,3,4,5,6,7`, or the same pulse sweep at chosen trims, through `signoff sim ... --corner CORNER --at temp=T`.

## Zero offset against trim

| Trim | ss, 1.71 V, -40 C | slope | tt, -40 C | ff, 1.89 V, 105 C |
|---|---|---|---|---|
| 0 | 211.6 ps | 6.00 uA | 24.7 ps | -5.5 ps |
| 1 | 145.6 ps | 11.38 uA | | |
| 2 | 134.6 ps | 16.28 uA | 59.0 ps | -47.9 ps |
| 3 | 133.0 ps | 20.31 uA | | |
| 4 | 131.6 ps | 24.55 uA | | |
| 5 | 131.8 ps | 28.74 uA | | |
| 6 | 130.7 ps | 32.90 uA | | |
| 7 | 130.5 ps | 36.97 uA | 51.5 ps | -51.6 ps |

At ss and -40 C the charge per cycle at zero offset is -1.24, -1.59, -2.09, -2.61, -3.14, -3.69, -4.20 and -4.72 fC for trims 0 to 7. It is a fixed part of about 0.55 fC plus about 0.52 fC for every unit of trim, so the zero offset tends to 130 ps at high trim and a trim floor cannot bring it within 100 ps. A floor was therefore not set, and K0, the filter and the trim law are unchanged. The proportional part changes sign with temperature and corner (about +130 ps at ss and -40 C, +50 ps at tt and -40 C, -50 ps at ff and 105 C).

## Pump row

The bench `pump` of `signoff/pll.toml` runs `python3 bench/pump.py --low-trim`, which measures the pulse transfer at the lowest trim that the trim law gives (trim 0, K0 = 76) at the corner's process, supply and passives and the given temperature. Run with `signoff sim signoff/pll.toml pump --corner CORNER --at temp=T --out build/signoff/pump-CORNER-T`, two side by side, about 1.5 to 3 minutes each, on the same design as above.

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.8 V | 24.7 ps | 12.7 ps |
| ss_hot, 1.71 V | 211.6 ps | 23.2 ps |
| ff_cold, 1.89 V | 14.7 ps | 5.5 ps |

The signed zero offsets were +24.7, +12.7, +211.6, +23.2, -14.7 and -5.5 ps, with slopes of 7.54, 5.01, 6.00, 5.14, 7.52 and 6.43 uA. The row pump_zero_offset (at most 100 ps) is missed at ss and -40 C alone and stands in `signoff/pending`.

## Where the charge comes from

| Candidate | Test | Finding |
|---|---|---|
| reset overlap | up and dn on the drawn detector at zero offset, ss and -40 C | up 390 ps wide, dn 382 ps, dn starting 10 ps later, so the detector itself is nearly symmetric |
| up/down mismatch cold | steered charges in a schematic copy with lvt switch nfets | sources 12.09 uA up and 12.54 uA down (3.7%, worth about 0.18 fC of the 1.18 fC left) |
| charge sharing of the steered nodes | same runs, node levels | the down steered node gives its charge to b on every pulse, see below |
| standby and bias | charge per cycle and pump nodes over 1.1 us | flat (next section) |
| switch injection and edges | schematic detector, and detector inverters doubled | 66.5 ps and 148.5 ps at trim 2 against 134.6 ps (drawn pump) and 153.4 ps (schematic pump), so the steering depends strongly on the switch-line edges |
| drawn against schematic pump | schematic pump with the drawn detector | 153.4 ps at trim 2, so the offset is in the design and not in the pump's wiring |

The steered charges were measured with zero-volt sources in series with the mirror-side switches, in a development copy of the schematic pump. Over one cycle at zero offset the up pair took 3.99 fC from the pfet mirror input a, which is 330 ps of the up source, and the down pair gave 5.17 fC to the nfet mirror input b, which is 412 ps of the down source. The detector pulses are 382 to 390 ps on both lines. The mirror input b has a large gate load and stays within 45 mV of its standby level (0.58 V) during a pulse, while the down dummy diode sits at the level for the trimmed current (0.69 to 0.70 V at trim 2, higher at higher trim). The down steered node xd, loaded by the 32 um drain of the down cascode, therefore drops at the start of every pulse and gives its charge to b, and takes it back from the source at the end of the pulse, when the current returns to the dummy. In the committed pump the regular-threshold switches barely conduct at these levels when cold, so xd idles at 1.03 V (0.33 V above the dummy and 0.44 V above b) and the down cascode has 80 mV across it. The charge grows with the trimmed current, since the dummy's level and the switch drops do.

## The slow tail

With the offset held at +600 ps for ten cycles and then at zero for 110 cycles (ss, -40 C, trim 2), the charge per cycle reached -2.09 fC within three cycles and stayed at -2.095 fC within 0.001 fC from the 15th cycle to the 120th, 1.1 us. The pump nodes a, b, vpc, vnc, vns, vps, vsb, du, dd, xu, xd, su and sd, the bias current and the cascode bias moved by less than 1 mV over the same cycles. The pump, its bias and the bank hold no state that settles over a microsecond.

The tail is the loop's own settling to the static phase error that this offset charge sets. The loop model with the ss_hot parameter file, band 15 and trim 2 at N = 8 has a real closed-loop pole of 0.27 us (0.32 us at trim 3) beside the filter zero, so the offset approaches its final value over about a microsecond while the pump's correction current balances the offset charge and vctrl stays flat. The model comparison of the loop bench at this corner stopped for the same reason, since the model's own start had not settled within its 200 cycles.

## Changes tried

| Change (development copies, schematic pump, drawn detector) | ss, -40 C | ff, 1.89 V, 105 C |
|---|---|---|
| steering nfets lvt | 107, 95, 107 ps at trims 0, 2, 7 | -179, -104 ps at trims 0, 2 |
| steering nfets lvt, down cascode 16 um | 16, 47, 93 ps at trims 0, 2, 7 | -270, -66 ps at trims 0, 7 |
| steering nfets lvt, down dummy 48 um | -76, 10, 13 ps at trims 0, 2, 7 | -370, -94 ps at trims 0, 7 |
| down cascode 16 um | 47, 146 ps at trims 0, 2 | not run |
| standby source 4/1 in place of 1/3 (about one unit) | -117, -24 ps at trims 0, 2 | -238, -66 ps at trims 0, 7 |

A larger standby brings b nearer its level under the pulse and cut the part that grows with the trim at ss and -40 C, which supports the cause above, but it left a fixed charge of about -0.5 fC cold and -1.3 fC hot at trim 0. Each change moves the offset at one end of the temperature range by about as much as it moves it at the other end in the opposite direction, or adds a fixed charge that dominates at trim 0 when hot. None of them holds 60 ps at both ends, so the pump and the detector were not changed. A down dummy whose level follows the standby level of b rather than the trimmed current is what the measurements point to, and it was not tried.
