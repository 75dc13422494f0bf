# Detector layout, sign-off of its analog configuration

The detector `pll_pfd` is drawn by `layout/pll_pfd.tcl` from the kit's device generators in Magic 8.3.629, as two rows of single-finger devices, pfets above and nfets below, with the divider flip-flop the mirror image of the reference flip-flop about the centre line and the pseudo-NOR reset on that line. The cell is 18.8 x 11.9 um (223.72 um2). Its schematic lost the estimated 2 fF wire load on rst, and every device kept its name and size.

Run: `make layout`, then `signoff run signoff/pfd.toml` on the commit "Planted detector layout fault: dnb output pin left open from its seam, caught by LVS", which ended in SIGNOFF PASS after 12 s of wall time and 18 s of processor time. DRC (Magic's full rules and the kit's KLayout deck) found no error, LVS matched the 26 devices, and the planted fault was caught. The schematic figures come from `signoff sim signoff/pfd.toml overlap --corner CORNER --schematic` on the same commit.

## Reset overlap

The overlap bench drives fref and fdiv together from 100 ohm sources with 100 ps edges through receiver-sized inverters, and loads the outputs with a copy of the pump's eight steering switches carrying 20 uA and 5 fF of wire on each output. The figures are from the third reference cycle. The charge-equivalent width is the charge that reached the pump's mirror input, divided by 20 uA.

| Figure (ps) | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|
| pfd_overlap_ps (row: 100 to 400) | 301.4 | 219.0 | 388.0 | 285.0 | 240.3 | 173.1 |
| pfd_up_ps | 305.9 | 223.5 | 393.7 | 290.6 | 244.4 | 177.2 |
| pfd_dn_ps | 305.9 | 223.2 | 393.5 | 290.2 | 244.0 | 176.5 |
| pfd_charge_ps | 294.8 | 218.7 | 390.3 | 292.9 | 232.4 | 171.8 |

The row is met at every corner, with 3% to spare at ss_hot. The extracted overlap is 36% to 39% longer than the schematic one, because the wiring of the reset loop slows each of its stages. The charge-equivalent width follows the overlap within 4%, so the switches carry the whole current during the pulse. The extracted up and down widths agree within 0.4 ps.

## Extracted wiring

| Net | fF | Net | fF |
|---|---|---|---|
| rst | 5.66 | holdb | 2.58 |
| bref, bdiv | 3.18 | aref, adiv | 2.12 |
| upb | 2.96 | prst | 1.98 |
| dnb | 2.74 | hold | 1.88 |
| up, dn | 2.73 | nref, ndiv | 1.65 |
| fref, fdiv | 0.79 | pref, pdiv | 0.53 |

The mirrored nets carry equal capacitance. upb and dnb differ by 0.22 fF, because the hold track lies beside upb's path to the reset gate.

## Planted fault

`tests/faults/pfd_dnb_via_open.patch` leaves dnb out of the outputs whose seam runs down to the pin via. signoff reported it as "caught by lvs:pll_pfd: 21 nets in the layout, 20 in the schematic; in the layout, port dnb lacks 1 nfet_01v8 source/drain, 1 pfet_01v8 gate, 1 pfet_01v8 source/drain".

## Earlier layouts

The first layout, with a guard ring on every device at a 2.1 um pitch in a cell of 30.4 x 17.5 um, matched the schematic but gave an overlap of 367, 471 and 293 ps at tt, ss_hot and ff_cold, so the row failed at ss_hot. The note "Reset overlap of the first detector layout" describes it, and "Detector devices drawn with their own guard rings" the design-rule errors of its first form. A second form of the present layout, with wires of 0.26 um, gave 309, 398 and 247 ps.
