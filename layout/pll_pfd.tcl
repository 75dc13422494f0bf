# The divider flip-flop is the mirror image of the reference flip-flop about x = 0, so fref and
# fdiv see the same wiring and up/upb leave with exactly the lengths of dn/dnb. The pseudo-nor
# reset sits on the centre line. Wires are of minimum width, because every one of them on up, upb,
# rst, aref and bref lengthens the reset overlap. Units are um.

source [file join [file dirname [info script]] lib finish.tcl]

drc off
snap internal
cellname rename (UNNAMED) pll_pfd

set pitch 1.25
set nrow -2.4
set edge 9.4
set vdda_y 5.0
set vssa_y -5.9
set top 5.5
set bottom -6.4

proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

proc vline {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via1 with metal1 run on along the stub and metal2 along the track
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 track with a via on every listed x
proc track {y xs} {
    set xs [lsort -real $xs]
    hline metal2 $y [expr {[lindex $xs 0] - 0.23}] [expr {[lindex $xs end] + 0.23}]
    foreach x $xs { via $x $y }
}

# substrate or well tap under a rail, contacted to it along its length
proc tap {diffusion contact y x1 x2} {
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# devices
# Pfet gate contacts line up at y = 0 and nfet gate contacts at nrow, so the channel between the
# rows is the same for every column.
set devices {}
proc device {name type slot w l gate left right} {
    global pitch nrow devices
    set cx [expr {$slot * $pitch}]
    set pad [expr {$l > 0.5 ? 0.645 : 0.22}]
    if {$type eq "p"} {
        set cy [expr {$w / 2.0 + 0.255}]
        set options {topc 0 botc 1}
    } else {
        set cy [expr {$nrow - $w / 2.0 - 0.235}]
        set options {topc 1 botc 0}
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf 1 guard 0 {*}$options
    set cell [instance list celldef $name]
    select cell $name
    delete
    box [fmt $cx]um [fmt $cy]um [fmt $cx]um [fmt $cy]um
    getcell $cell child 0 0 parent [fmt $cx]um [fmt $cy]um
    identify $name
    lappend devices [list $name $type $cx $w $pad $gate $left $right]
}

# reference flip-flop, left half
set left {
    xmpcr p -6.5 1.0  fref vdda pref
    xmprr p -5.5 1.0  rst  pref aref
    xmppr p -4.5 2.0  aref vdda bref
    xmpur p -3.5 2.0  bref vdda up
    xmpub p -2.5 2.0  up   vdda upb
    xmncr n -6.5 1.0  fref nref bref
    xmnrr n -5.5 1.5  rst  vssa aref
    xmnar n -4.5 1.0  aref nref vssa
    xmnur n -3.5 2.0  bref vssa up
    xmnub n -2.5 2.0  up   vssa upb
}
set mirror {xmpcr xmpcd xmprr xmprd xmppr xmppd xmpur xmpdn xmpub xmpdb
            xmncr xmncd xmnrr xmnrd xmnar xmnad xmnur xmndn xmnub xmndb
            fref fdiv pref pdiv aref adiv bref bdiv nref ndiv up dn upb dnb}
foreach {name type slot w gate a b} $left {
    device $name $type $slot $w 0.15 $gate $a $b
    # divider flip-flop, mirrored: left and right pads swap
    device [string map $mirror $name] $type [expr {-$slot}] $w 0.15 \
        [string map $mirror $gate] [string map $mirror $b] [string map $mirror $a]
}

# reset gate and hold on the centre line; the series pull-ups straddle it
device xmphi  p -1.5 0.84 0.15 hold  vdda holdb
device xmpru  p -0.5 4.0  0.15 upb   vdda prst
device xmprd2 p  0.5 4.0  0.15 dnb   prst rst
device xmphd  p  1.5 1.0  0.15 holdb rst  vdda
device xmnhi  n -1.5 0.42 0.15 hold  vssa holdb
device xmnld  n  0.0 0.42 1.0  holdb vssa rst

# wells, taps and rails
set span [expr {7 * $pitch}]
rect nwell [expr {-$span - 0.3}] -0.1 [expr {$span + 0.3}] [expr {$vdda_y + 0.45}]
tap nsubdiff nsubdiffcont $vdda_y -$span $span
tap psubdiff psubdiffcont $vssa_y -$span $span
hline metal1 $vdda_y -$edge $edge 0.5
hline metal1 $vssa_y -$edge $edge 0.5

# middle channel: hold nearest the pfets, since its pin leaves upwards in metal2
set b_track {hold -0.45 fref -0.95 fdiv -0.95 aref -0.95 adiv -0.95 bref -0.95 bdiv -0.95
             up -0.95 dn -0.95 upb -0.95 dnb -0.95 rst -1.45 holdb -1.95}
# lower channel: only the nets that pass other devices need a track
set c_track {bref -4.75 bdiv -4.75 nref -5.25 ndiv -5.25}

# seams between devices that carry a net from one side to the others
set seams [dict create aref -5 adiv 5 bref -4 bdiv 4 up -3 dn 3 upb -2 dnb 2 holdb -1 rst 1]

set a_pins [dict create]
set b_pins [dict create]
set c_pins [dict create]
dict for {net seam} $seams {
    set x [expr {$seam * $pitch}]
    foreach side {a_pins b_pins c_pins} { dict lappend $side $net $x }
}

# pad ranges: pfet pads run up from 0.435, nfet pads down from nrow - 0.39
set a_levels [dict create]
set c_levels [dict create]
foreach device $devices {
    lassign $device name type cx w pad gate left right
    foreach {x net} [list [expr {$cx - $pad}] $left [expr {$cx + $pad}] $right] {
        if {$type eq "p"} {
            set end [expr {$w + 0.435}]
            if {$net eq "vdda"} {
                vline metal1 $x [expr {$end - 0.1}] $vdda_y
                continue
            }
            dict lappend a_pins $net $x
            dict lappend a_levels $net $end
        } else {
            set end [expr {$nrow - $w - 0.39}]
            if {$net eq "vssa"} {
                vline metal1 $x [expr {$end + 0.1}] $vssa_y
                continue
            }
            if {[dict exists $c_track $net]} {
                vline metal1 $x [expr {$end + 0.1}] [expr {[dict get $c_track $net] - 0.2}]
            }
            dict lappend c_pins $net $x
            dict lappend c_levels $net $end
        }
    }

    # gate into the middle channel
    set y [dict get $b_track $gate]
    if {$type eq "p"} {
        vline metal1 $cx 0.23 [expr {$y - 0.2}]
    } else {
        vline metal1 $cx [expr {$nrow - 0.23}] [expr {$y + 0.2}]
    }
    if {![dict exists $b_pins $gate] || $cx ni [dict get $b_pins $gate]} {
        dict lappend b_pins $gate $cx
    }
}

# Pads of neighbouring devices are joined by a metal1 piece level with the end of the shorter
# pad, so these nets carry no stubs.
set a_piece [dict create]
dict for {net xs} $a_pins {
    set y [expr {[tcl::mathfunc::min {*}[dict get $a_levels $net]] - 0.07}]
    set xs [lsort -real $xs]
    hline metal1 $y [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]
    dict set a_piece $net $y
}
set c_piece [dict create]
dict for {net xs} $c_pins {
    if {[dict exists $c_track $net]} {
        track [dict get $c_track $net] $xs
        dict set c_piece $net [dict get $c_track $net]
        continue
    }
    set y [expr {[tcl::mathfunc::max {*}[dict get $c_levels $net]] + 0.07}]
    # the output inverters' nfets reach below the pin vias, so their pieces stay level with the vias
    if {$net in {up upb dn dnb}} { set y [expr {max($y, -4.2)}] }
    set xs [lsort -real $xs]
    hline metal1 $y [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]
    dict set c_piece $net $y
}
dict for {net xs} $b_pins { track [dict get $b_track $net] $xs }

# seam verticals from the upper piece to the lower one
dict for {net seam} $seams {
    set x [expr {$seam * $pitch}]
    set low [dict get $c_piece $net]
    if {$net in {up upb dn dnb}} { set low -4.2 }
    vline metal1 $x [expr {[dict get $a_piece $net] + 0.07}] [expr {$low - 0.07}]
}

# outputs leave downwards past the ground rail, inputs at the sides, hold upwards on the centre line
foreach net {up upb dn dnb} {
    set x [expr {[dict get $seams $net] * $pitch}]
    via $x -4.2
    vline metal2 $x -4.2 $bottom
}
hline metal2 -0.95 -$edge [expr {-6.5 * $pitch}]
hline metal2 -0.95 [expr {6.5 * $pitch}] $edge
hline metal2 -0.45 [expr {-1.5 * $pitch}] 0
vline metal2 0 -0.52 $top

# port labels in the schematic's order
set pin [expr {$edge - 0.1}]
set low [expr {$bottom + 0.1}]
set ports [list \
    fref [list -$pin -0.95 metal2] fdiv [list $pin -0.95 metal2] hold [list 0 [expr {$top - 0.1}] metal2] \
    up [list [expr {-3 * $pitch}] $low metal2] upb [list [expr {-2 * $pitch}] $low metal2] \
    dn [list [expr {3 * $pitch}] $low metal2] dnb [list [expr {2 * $pitch}] $low metal2] \
    vdda [list -$pin $vdda_y metal1] vssa [list -$pin $vssa_y metal1]]
set index 1
foreach {name place} $ports {
    lassign $place x y layer
    box [fmt [expr {$x - 0.05}]]um [fmt [expr {$y - 0.05}]]um [fmt [expr {$x + 0.05}]]um [fmt [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
    incr index
}

finish pll_pfd
