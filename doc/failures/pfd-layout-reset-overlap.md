# Reset overlap of the first detector layout

The first detector layout gave every device its own guard ring at a pitch of 2.1 um and ran the nets in channels of 8 and 5 metal2 tracks above and below the rows, in a cell of 30.4 x 17.5 um. It was clean in Magic's rules and matched the schematic, but the extracted reset overlap of the overlap bench was 367 ps at tt, 471 ps at ss_hot and 293 ps at ff_cold, against 219, 285 and 173 ps on the schematic. The ss_hot figure is above the 400 ps limit of the row.

The cause is the wiring on the five nets of the reset loop, 4 to 9 fF each (rst 9.0, upb 6.7, up 5.9, bref 5.1, aref 4.0 fF), which slowed every stage of the loop by about 60%. At ss_hot the stages took the times below.

| Stage (ps, ss_hot) | schematic | first layout | final layout |
|---|---|---|---|
| up rising to upb falling | 68 | 108 | 85 |
| upb to rst rising | 79 | 129 | 107 |
| rst to aref falling | 37 | 61 | 51 |
| aref to bref rising | 48 | 83 | 71 |
| bref to up falling | 59 | 95 | 79 |

The layout was drawn again without rings on the devices, with one well tap under each supply rail, at a pitch of 1.25 um in a cell of 18.8 x 11.9 um. Neighbouring pads are joined by a metal1 piece level with the end of the shorter pad, so most nets carry no stub, and only the two nets that pass other devices below the nfets need a track. With wires of minimum width the loop nets carry 2.1 to 5.7 fF and the overlap is 301, 388 and 240 ps. A further step to a pitch of 1.15 um and a 0.4 um track pitch between the rows gave 389 ps at ss_hot with metal spacing errors, so it was not kept. In plain ngspice runs of the same ss_hot deck, which gave 387 ps as it stands, removing every extracted capacitor brought the overlap to 284 ps, the schematic figure, and removing those of rst alone to 347 ps, so no single net dominates what remains.

The margin at ss_hot was then restored by sizing, as the run record of the detector layout describes under "Reset loop resized for the drawn wiring": the output inverters' nfets went from 1.0 to 2.0 um and the b pull-ups from 1.5 to 2.0 um, which brought the extracted overlap to 245, 310 and 197 ps at tt, ss_hot and ff_cold.
