# Eight identical stage columns at a 7 um pitch. The ring nodes run on eight metal2 tracks between
# two grounded shield tracks, and every stub crosses the whole bundle, so every node sees the same
# wiring. Each column stacks its node's four bank capacitors, with their switches and holds beside
# them. The band decode sits at the left end. Units are um.

drc off
file delete -force pll_vco.mag
load pll_vco
snap internal
source [file join [file dirname [info script]] lib shapes.tcl]
source [file join [file dirname [info script]] lib finish.tcl]

# sizes
set size(ring_p) 12
set size(ring_n) 6
set size(latch_p) 6
set size(latch_n) 7.5
set size(ctl) 8
set size(ctl_l) 0.35
set size(fix) 6
set size(decode_p) 1
set size(decode_n) 0.5
set size(hold) 0.42
set size(cap_w) 3.1
set size(cap_l) {3.13 6.26 12.52 25.04}
set size(switch) {1.1 2.2 4.4 8.8}

set pitch 7.0
set columns 8
set left -9.4
set right 57.0

# rows and tracks, top down
set pgate 0.0
set ntap_y 0.8
set vdda_y -12.9
set shield_top -13.6
set track_pitch 0.7
proc track_y {node} {
    global shield_top track_pitch
    return [expr {$shield_top - $track_pitch * ($node + 1)}]
}
set shield_bottom [expr {$shield_top - 9 * $track_pitch}]
set vsn_y [expr {$shield_bottom - 0.7}]
set ngate -29.3
set vctrl_y -30.0
set ptap_y -30.9
set bank_top -32.0
set jog_y -16.4

# column offsets
set xa 0.9
set xb 2.0
set xc 3.3
set xspine 4.5
set xrail 5.6
set xhold 1.55
set xswitch 2.6
set capm_left 2.95

# pfet with its gate contact on top at gy, nfet with its gate contact below at gy
proc pfet_top {name w x gy} {
    device $name sky130_fd_pr__pfet_01v8 $w 0.15 {topc 1 botc 0} $x [expr {$gy - $w / 2.0 - 0.14}]
}
proc nfet_below {name model w l x gy} {
    device $name $model $w $l {topc 0 botc 1} $x [expr {$gy + $w / 2.0 + 0.12}]
}
proc nfet_top {name w x gy} {
    device $name sky130_fd_pr__nfet_01v8 $w 0.15 {topc 1 botc 0} $x [expr {$gy - $w / 2.0 - 0.12}]
}

# gate contact up to metal3
proc gate_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# wells, taps and supply lines
rect nwell [expr {$left - 0.3}] [expr {$vdda_y + 0.3}] [expr {$right + 0.3}] [expr {$ntap_y + 0.5}]
tap nsubdiff nsubdiffcont $ntap_y $left $right
tap psubdiff psubdiffcont $ptap_y $left $right
hline m2 $vdda_y $left $right 0.32
hline m2 $shield_top $left $right 0.32
hline m2 $shield_bottom $left $right 0.32
for {set node 0} {$node < 8} {incr node} { hline m2 [track_y $node] 0.3 $right 0.32 }
hline m2 $vsn_y -0.85 $right 0.32
hline m2 $vctrl_y 2.9 $right 0.32

# stage columns
set pbottom [expr {$pgate - 0.32}]
for {set k 0} {$k < $columns} {incr k} {
    set x0 [expr {$k * $pitch}]
    set ring_gate [expr {($k + 3) % 8}]
    set latch_gate [expr {($k + 4) % 8}]

    # ring and latch pfets, sources out at the outer edges
    foreach {name w x gate_node} [list xmp$k $size(ring_p) [expr {$x0 + $xa}] $ring_gate \
            xlp$k $size(latch_p) [expr {$x0 + $xb}] $latch_gate] {
        pfet_top $name $w $x $pgate
        gate_stack $x $pgate
    }
    foreach {x w} [list [expr {$x0 + $xa - 0.22}] $size(ring_p) [expr {$x0 + $xb + 0.22}] $size(latch_p)] {
        vline m1 $x [expr {$pbottom - $w}] $vdda_y
        via1 $x $vdda_y
    }

    # ring and latch nfets on vsn, one unit of the control device
    nfet_below xmn$k sky130_fd_pr__nfet_01v8 $size(ring_n) 0.15 [expr {$x0 + $xa}] $ngate
    nfet_below xln$k sky130_fd_pr__nfet_01v8 $size(latch_n) 0.15 [expr {$x0 + $xb}] $ngate
    nfet_below xmctl$k sky130_fd_pr__nfet_01v8_lvt $size(ctl) $size(ctl_l) [expr {$x0 + $xc}] $ngate
    foreach x [list [expr {$x0 + $xa}] [expr {$x0 + $xb}]] { gate_stack $x [expr {$ngate - 0.03}] }
    foreach {x w} [list [expr {$x0 + $xa - 0.22}] $size(ring_n) [expr {$x0 + $xb + 0.22}] $size(latch_n) \
            [expr {$x0 + $xc - 0.32}] $size(ctl)] {
        vline m1 $x [expr {$ngate + 0.275 + $w}] $vsn_y
        via1 $x $vsn_y
    }
    set x [expr {$x0 + $xc + 0.32}]
    vline m1 $x [expr {$ngate + 0.275 + $size(ctl)}] $shield_bottom
    via1 $x $shield_bottom
    vline m1 [expr {$x0 + $xc}] $ngate $vctrl_y
    via1 [expr {$x0 + $xc}] $vctrl_y

    # drain stubs across the bundle
    foreach {x ptop nbottom} [list [expr {$x0 + $xa + 0.22}] [expr {$pbottom - $size(ring_p)}] \
            [expr {$ngate + 0.275 + $size(ring_n)}] [expr {$x0 + $xb - 0.22}] \
            [expr {$pbottom - $size(latch_p)}] [expr {$ngate + 0.275 + $size(latch_n)}]] {
        vline m1 $x $ptop $nbottom
        via1 $x [track_y $k]
    }

    # gate stubs across the bundle
    foreach {x node} [list [expr {$x0 + $xa}] $ring_gate [expr {$x0 + $xb}] $latch_gate] {
        vline m3 $x [expr {$ngate - 0.03}] $pgate 0.3
        via2 $x [track_y $node]
    }

    # node spine down to the bank, supply ties
    set x [expr {$x0 + $xspine}]
    vline m3 $x [expr {$shield_top + 0.2}] [expr {$bank_top + 1.4}] 0.3
    via2 $x [track_y $k]
    via3 $x [expr {$bank_top + 1.4}]
    set x [expr {$x0 + $xrail}]
    vline m1 $x $ntap_y $vdda_y
    via1 $x $vdda_y
    via1 $x $shield_top
    via1 $x $shield_bottom
}

# floor current device at the left end, gate to vdda
set x -0.45
nfet_below xmfix sky130_fd_pr__nfet_01v8 $size(fix) 0.15 $x $ngate
gate_stack $x [expr {$ngate - 0.03}]
vline m3 $x [expr {$ngate - 0.03}] $vdda_y 0.3
via2 $x $vdda_y
set top [expr {$ngate + 0.275 + $size(fix)}]
vline m1 [expr {$x - 0.22}] $top $vsn_y
via1 [expr {$x - 0.22}] $vsn_y
vline m1 [expr {$x + 0.22}] $top $shield_bottom
via1 [expr {$x + 0.22}] $shield_bottom

# bank rows, one for each bit, capacitor tops level with the rows
set y $bank_top
set bank {}
for {set bit 0} {$bit < 4} {incr bit} {
    set l [lindex $size(cap_l) $bit]
    set w [lindex $size(switch) $bit]
    lappend bank [list $bit $y $l $w]
    set y [expr {$y - max($l + 0.4, 2.8 + $w) - 1.4}]
}
set bank_bottom $y

foreach row $bank {
    lassign $row bit top l w
    set gy [expr {$top - 1.5}]
    set band_y [expr {$top - 0.9}]
    set bandb_y [expr {$top - 0.3}]
    set rail_y [expr {$gy - 0.275 - $w - 0.6}]
    set hold_y [expr {$gy - 0.275 - $size(hold) / 2.0}]
    set switch_y [expr {$gy - 0.275 - $w / 2.0}]
    tap psubdiff psubdiffcont $rail_y $left $right
    for {set k 0} {$k < $columns} {incr k} {
        set x0 [expr {$k * $pitch}]
        set xh [expr {$x0 + $xhold}]
        set xs [expr {$x0 + $xswitch}]
        nfet_top xmh${bit}n$k $size(hold) $xh $gy
        nfet_top xms${bit}n$k $w $xs $gy
        vline m1 $xh $gy $band_y
        via1 $xh $band_y
        vline m1 $xs $gy $bandb_y
        via1 $xs $bandb_y

        # plate side: hold source to switch drain, then up to the bottom plate
        hline m1 $hold_y [expr {$xh + 0.22}] [expr {$xs - 0.22}]
        via1 [expr {$xs - 0.22}] $hold_y
        via2 [expr {$xs - 0.22}] $hold_y
        hline m3 $hold_y [expr {$xs - 0.41}] [expr {$x0 + $capm_left - 0.05}] 0.38
        vline m1 [expr {$xs + 0.22}] [expr {$gy - 0.275 - $w}] $rail_y

        # node side: hold drain up to the node spine in metal4
        set x [expr {$xh - 0.22}]
        via1 $x $hold_y
        via2 $x $hold_y
        via3 $x $hold_y
        hline m4 $hold_y $x [expr {$x0 + $xspine}] 0.4

        # capacitor, top plate towards metal4
        box 0 0 0 0
        set name xcb${bit}n$k
        device $name sky130_fd_pr__cap_mim_m3_1 $size(cap_w) $l {bconnect 0} \
            [expr {$x0 + $capm_left + 2.28}] [expr {$top - 0.2 - ($l + 0.4) / 2.0}]
    }
    hline m2 $band_y [expr {-1.6 - 2.0 * $bit - 0.2}] $right 0.32
    hline m2 $bandb_y [expr {-2.4 - 2.0 * $bit - 0.2}] [expr {7 * $pitch + $xswitch + 0.2}] 0.32
}

# node spines over the capacitors
set last [lindex $bank end]
set spine_bottom [expr {[lindex $last 1] - 0.2 - [lindex $last 2] / 2.0}]
for {set k 0} {$k < $columns} {incr k} {
    vline m4 [expr {$k * $pitch + $xspine}] [expr {$bank_top + 1.4}] $spine_bottom 0.6
    vline m1 [expr {$k * $pitch + $xrail}] $shield_top $bank_bottom
}

# band decode, one column a bit at the left end
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {-1.6 - 2.0 * $bit}]
    set row [lindex $bank $bit]
    set top [lindex $row 1]
    pfet_top xbp$bit $size(decode_p) $x $pgate
    nfet_below xbn$bit sky130_fd_pr__nfet_01v8 $size(decode_n) 0.15 $x $ngate
    gate_stack $x $pgate
    gate_stack $x [expr {$ngate - 0.03}]
    vline m3 $x $pgate [expr {$top - 0.9}] 0.3
    via2 $x [expr {$top - 0.9}]

    vline m1 [expr {$x - 0.22}] [expr {$pbottom - $size(decode_p)}] $vdda_y
    via1 [expr {$x - 0.22}] $vdda_y
    set ntop [expr {$ngate + 0.275 + $size(decode_n)}]
    vline m1 [expr {$x - 0.22}] $ntop $shield_bottom
    via1 [expr {$x - 0.22}] $shield_bottom
    vline m1 [expr {$x + 0.22}] [expr {$pbottom - $size(decode_p)}] $ntop
    via1 [expr {$x + 0.22}] $jog_y
    hline m2 $jog_y [expr {$x + 0.22}] [expr {$x - 0.8}] 0.32
    via2 [expr {$x - 0.8}] $jog_y
    vline m3 [expr {$x - 0.8}] $jog_y [expr {$top - 0.3}] 0.3
    via2 [expr {$x - 0.8}] [expr {$top - 0.3}]
}
vline m1 [expr {$left + 0.3}] $shield_top $bank_bottom

# port labels in the schematic's order
proc pin {name x y layer index} {
    box [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}
set edge [expr {$right - 0.1}]
pin vctrl $edge $vctrl_y metal2 1
for {set bit 0} {$bit < 4} {incr bit} { pin band$bit [expr {-1.6 - 2.0 * $bit}] $pgate metal3 [expr {$bit + 2}] }
for {set node 0} {$node < 8} {incr node} { pin n$node $edge [track_y $node] metal2 [expr {$node + 6}] }
pin vdda $edge $ntap_y metal1 14
pin vssa $edge $ptap_y metal1 15

select top cell
puts "pll_vco bbox [box values]"
finish pll_vco
