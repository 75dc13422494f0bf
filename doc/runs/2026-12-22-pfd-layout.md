# Detector layout, sign-off of its analog configuration

The detector `pll_pfd` is drawn by `layout/pll_pfd.tcl` from the kit's device generators in Magic 8.3.629, as two rows of single-finger devices, pfets above and nfets below, with the divider flip-flop the mirror image of the reference flip-flop about the centre line and the pseudo-NOR reset on that line. The cell is 18.8 x 11.9 um (223.72 um2). Its schematic lost the estimated 2 fF wire load on rst, and every device kept its name and size.

Run: `make layout`, then `signoff run signoff/pfd.toml` on the commit "Planted detector layout fault: dnb output pin left open from its seam, caught by LVS", which ended in SIGNOFF PASS after 12 s of wall time and 18 s of processor time. DRC (Magic's full rules and the kit's KLayout deck) found no error, LVS matched the 26 devices, and the planted fault was caught. The schematic figures come from `signoff sim signoff/pfd.toml overlap --corner CORNER --schematic` on the same commit.

## Reset loop resized for the drawn wiring

With the first sizes the extracted overlap was 36% to 39% longer than the schematic's and left 3% to spare at ss_hot. Three device pairs of the reset loop were then widened, in the schematic and the layout alike, each one driving a net whose drawn wire had slowed its stage. The series pull-ups of the reset gate and its weak load kept their sizes, so the ratio between them is unchanged, and the pull-ups already fill the height between the pfet gate contacts and the supply rail. The output inverters' nfets now reach below the output pin vias, so the script joins their pads to the vias at the via level. The cell stays 18.8 x 11.9 um.

| Devices | Edge they drive | Width before (um) | Width now (um) |
|---|---|---|---|
| xmnub, xmndb | upb, dnb falling, which starts the reset | 1.0 | 2.0 |
| xmnur, xmndn | up, dn falling, which ends the overlap | 1.0 | 2.0 |
| xmppr, xmppd | bref, bdiv rising | 1.5 | 2.0 |

Run: `make build/layout/pll_pfd.gds`, then `signoff run signoff/pfd.toml` on the commit "Detector output inverter nfets and b pull-ups widened for the drawn reset loop; dnb fault planted as a missing pin via", which ended in SIGNOFF PASS after 6.9 s of wall time and 13.4 s of processor time. DRC (Magic's full rules and the kit's KLayout deck) found no error, LVS matched the 26 devices, and the planted fault was caught. The schematic figures come from `signoff sim signoff/pfd.toml overlap --corner CORNER --schematic` on the same commit.

| Figure (ps) | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|
| pfd_overlap_ps (row: 100 to 400) | 245.3 | 177.8 | 309.5 | 226.8 | 197.2 | 141.8 |
| pfd_up_ps | 249.8 | 182.3 | 315.3 | 232.5 | 201.4 | 145.9 |
| pfd_dn_ps | 247.5 | 179.7 | 312.2 | 229.2 | 199.1 | 143.4 |
| pfd_charge_ps | 252.6 | 187.8 | 328.5 | 247.7 | 201.1 | 148.9 |

The extracted overlap is now 90 ps under the row's maximum at ss_hot and 97 ps over its minimum at ff_cold. It lies 9% to 14% over the schematic figures of the first sizes (219.0, 285.0 and 173.1 ps), and 36% to 39% over the schematic figures of the present sizes, which carry no wire. The charge-equivalent width is within 3% of the overlap at tt and ff_cold and 6% above it at ss_hot, so the switches carry the whole current for the pulse. The excess at ss_hot was under 1% with the first sizes. It grew with the faster fall of upb, which turns the pump's pfet switch on sooner after up rises, while upb still rises a pfet delay after up falls.

The up and down widths now differ by 2.2 to 3.1 ps. The bench loads dn and dnb with the pump's 4 um pfet down switches and up and upb with 1 um ones, and the wider nfets respond to that difference more. With the down switches' pfets set to 1 um in a plain ngspice copy of the deck (the detector's devices with the extracted capacitors), the widths agreed within 0.5 ps at tt and ss_hot.

Stage delays at ss_hot, from plain ngspice runs of the overlap deck with the detector's devices and the extracted capacitors (which give the same overlap as signoff):

| Stage (ps, ss_hot) | first sizes | present sizes |
|---|---|---|
| up rising to upb falling | 85.6 | 58.3 |
| upb to rst rising | 107.4 | 91.2 |
| rst to aref falling | 51.4 | 52.1 |
| aref to bref rising | 70.5 | 62.5 |
| bref to up falling | 78.8 | 51.3 |

The extracted wiring changed little: bref and bdiv carry 3.41 fF, upb 3.18 fF, up and dn 2.99 fF and dnb 2.94 fF, and every other net keeps its figure from the table of the first sizes within 0.01 fF (rst 5.66 fF).

The planted fault of the first form no longer opened dnb, because the piece at the via level joins the dnb pad to its pin via even when the seam stops short (see the note "Detector layout fault defeated by the output resize"). `tests/faults/pfd_dnb_via_open.patch` now leaves out the via that joins dnb to its pin track. signoff reported it as "caught by lvs:pll_pfd: 21 nets in the layout, 20 in the schematic; in the layout, port dnb lacks 1 nfet_01v8 source/drain, 1 pfet_01v8 gate, 1 pfet_01v8 source/drain".

### Blocks bench on the schematic

`signoff sim signoff/pll.toml blocks --corner tt` ran on the schematic netlists before and after the resize, with every other block unchanged (6 min 51 s and 6 min 35 s of wall time). Every row that the bench measured was met in both runs, and the jitter rows were not measured in either, because the bench prints no `rj_rms_ps`. The figures that changed are below; the divider, receiver, bias, filter and band figures did not change.

| Figure at tt | first sizes | present sizes |
|---|---|---|
| pfd_reset_ps | 179.6 | 154.9 |
| pfd_up_ps | 186.6 | 161.6 |
| pfd_dn_ps | 185.0 | 157.5 |
| pfd_offset_ps | -1.73 | -3.97 |
| pfd_power_uw | 26.4 | 29.9 |
| cp_zero_offset_ps | -29.3 | -24.6 |
| cp_pulse_gain | 0.992 | 1.138 |
| bandwidth_mhz, highest of the four rates (row: 2 to 5) | 4.10 | 4.71 |
| phase_margin_deg, lowest of the four rates (row: at least 50) | 56.99 | 55.71 |
| relock_us (row: at most 4) | 1.63 | 1.69 |

The pump's pulse gain, and with it every rate's bandwidth, rose by 15% on the schematic. Plain ngspice runs of the bench's pulse-sweep deck at tt, with the detector's netlist swapped, show where it comes from and what the drawn detector gives. The DC current at trim 4 is 24.57 uA.

| Detector netlist in the pulse sweep (tt) | slope (uA) | pulse gain | zero offset (ps) |
|---|---|---|---|
| schematic, first sizes | 24.37 | 0.992 | -29.3 |
| schematic, present sizes | 27.96 | 1.138 | -24.6 |
| schematic, present sizes with xmnub and xmndb at 1.0 um | 25.27 | 1.028 | -14.1 |
| schematic, present sizes with xmnur and xmndn at 1.0 um | 27.00 | 1.099 | -37.6 |
| schematic, present sizes with xmppr and xmppd at 1.5 um | 27.14 | 1.105 | -26.2 |
| extracted, first sizes | 22.72 | 0.925 | -46.2 |
| extracted, present sizes | 24.55 | 0.999 | -35.3 |

Most of the rise comes from the faster fall of upb and dnb. With its drawn wiring the detector gives the pump a pulse gain of 0.999, against 0.992 on the schematic of the first sizes, so the loop's bandwidth on the extracted detector should stay near the figures of the first sizes. The schematic of the present sizes overstates the gain by 14%. The other corners were not run.

## Reset overlap with the first sizes

The overlap bench drives fref and fdiv together from 100 ohm sources with 100 ps edges through receiver-sized inverters, and loads the outputs with a copy of the pump's eight steering switches carrying 20 uA and 5 fF of wire on each output. The figures are from the third reference cycle. The charge-equivalent width is the charge that reached the pump's mirror input, divided by 20 uA.

| Figure (ps) | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|
| pfd_overlap_ps (row: 100 to 400) | 301.4 | 219.0 | 388.0 | 285.0 | 240.3 | 173.1 |
| pfd_up_ps | 305.9 | 223.5 | 393.7 | 290.6 | 244.4 | 177.2 |
| pfd_dn_ps | 305.9 | 223.2 | 393.5 | 290.2 | 244.0 | 176.5 |
| pfd_charge_ps | 294.8 | 218.7 | 390.3 | 292.9 | 232.4 | 171.8 |

The row is met at every corner, with 3% to spare at ss_hot. The extracted overlap is 36% to 39% longer than the schematic one, because the wiring of the reset loop slows each of its stages. The charge-equivalent width follows the overlap within 4%, so the switches carry the whole current during the pulse. The extracted up and down widths agree within 0.4 ps.

## Extracted wiring with the first sizes

| Net | fF | Net | fF |
|---|---|---|---|
| rst | 5.66 | holdb | 2.58 |
| bref, bdiv | 3.18 | aref, adiv | 2.12 |
| upb | 2.96 | prst | 1.98 |
| dnb | 2.74 | hold | 1.88 |
| up, dn | 2.73 | nref, ndiv | 1.65 |
| fref, fdiv | 0.79 | pref, pdiv | 0.53 |

The mirrored nets carry equal capacitance. upb and dnb differ by 0.22 fF, because the hold track lies beside upb's path to the reset gate.

## Planted fault, first form

`tests/faults/pfd_dnb_via_open.patch` leaves dnb out of the outputs whose seam runs down to the pin via. signoff reported it as "caught by lvs:pll_pfd: 21 nets in the layout, 20 in the schematic; in the layout, port dnb lacks 1 nfet_01v8 source/drain, 1 pfet_01v8 gate, 1 pfet_01v8 source/drain".

## Earlier layouts

The first layout, with a guard ring on every device at a 2.1 um pitch in a cell of 30.4 x 17.5 um, matched the schematic but gave an overlap of 367, 471 and 293 ps at tt, ss_hot and ff_cold, so the row failed at ss_hot. The note "Reset overlap of the first detector layout" describes it, and "Detector devices drawn with their own guard rings" the design-rule errors of its first form. A second form of the present layout, with wires of 0.26 um, gave 309, 398 and 247 ps.
