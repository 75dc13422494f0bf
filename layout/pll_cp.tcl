# pll_cp: rows of single-finger devices in guard-ringed groups, each row wired
# by m2 stubs to m3 tracks in the channels beside it, the tracks joined by m2
# spines outside the rings or by lanes between the two steering rows

drc off

# start from an empty cell, never from the last run's file
file delete -force pll_cp.mag
load pll_cp
snap internal

source [file join [file dirname [info script]] lib shapes.tcl]

set model(n) sky130_fd_pr__nfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(p) sky130_fd_pr__pfet_01v8
set model(pl) sky130_fd_pr__pfet_01v8_lvt

proc rep {count args} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out $args }
    return $out
}

# devices: model w l left gate right, drawn as one finger each; wider
# schematic devices are repeated units that LVS merges back

# pfet legs on iref, unit order 4 3 4 2 4 3 4 1 ref vbn 0 4 3 4 2 4 3 4 so every
# binary leg shares the reference centroid
set unit(4) {pl 4 1 vdda iref td3}
set unit(3) {pl 4 1 vdda iref td2}
set unit(2) {pl 4 1 vdda iref td1}
set unit(1) {pl 4 1 vdda iref td0}
set unit(0) {pl 4 1 vdda iref sd}
set unit(r) {pl 4 1 vdda iref iref}
set unit(v) {pl 4 1 vdda iref vbn}
set legs {}
foreach key {4 3 4 2 4 3 4 1 r v 0 4 3 4 2 4 3 4} { lappend legs $unit($key) }
set row(p1) [concat {{pl 1 3 vdda iref vsb} {pl 1 1 vdda iref vns} {pl 1 1 vdda iref vnc} \
    {pl 4 1 vdda vdda vdda}} $legs {{pl 4 1 vdda vdda vdda}}]

# down trim switches at the leg drains, cascode, trim inverters
set row(p2) [concat [rep 2 p 4 0.15 td3 trimb3 sd] {{p 4 0.15 td2 trimb2 sd} {p 4 0.15 td1 trimb1 sd} \
    {p 2 0.15 td0 trimb0 sd} {p 4 0.15 td2 trimb2 sd}} [rep 2 p 4 0.15 td3 trimb3 sd] \
    [rep 8 pl 4 0.5 sd vps xd] \
    {{p 0.84 0.15 vdda trim0 trimb0} {p 0.84 0.15 vdda trim1 trimb1} \
    {p 0.84 0.15 vdda trim2 trimb2} {p 0.84 0.15 vdda trim3 trimb3}}]

# steering gates and dummy diodes, away from vctrl, the switches at the right
# end beside the lanes to the nfet steering row
set row(p3) [concat {{p 0.42 4 vdda vps vps}} [rep 4 pl 4 1 vdda du du] \
    {{p 4 0.15 xd dnb b} {p 4 0.15 xd dn dd} {p 1 0.15 xu upb a} {p 1 0.15 xu up du}}]

# pfet mirror, inputs and outputs interleaved between dummies
set pa {pl 4 1 vdda a a1}
set po {pl 4 1 vdda a o1}
set pac {p 4 1 a1 vpc a}
set poc {p 4 1 o1 vpc vctrl}
set row(p4) [list {pl 4 1 vdda vdda vdda} $pa $po $po $pa {pl 4 1 vdda vdda vdda} \
    {p 4 1 vdda vdda vdda} $pac $poc $poc $pac $pac $poc {p 4 1 vdda vdda vdda}]

# nfet mirror, the same pattern
set nac {n 5 1 b1 vnc b}
set noc {n 5 1 o2 vnc vctrl}
set na {n 5 1 vssa b b1}
set no {n 5 1 vssa b o2}
set row(n1) [list {n 5 1 vssa vssa vssa} $nac $noc $noc $nac {n 5 1 vssa vssa vssa} \
    {n 5 1 vssa vssa vssa} $na $no $no $na {n 5 1 vssa vssa vssa}]

# steering gates, dummy diode, up cascode, trim inverters
set row(n2) [concat {{n 1 0.15 xu up a} {n 1 0.15 xu upb du} {n 1 0.15 xd dn b} {n 1 0.15 xd dnb dd}} \
    [rep 4 n 4 1 vssa dd dd] [rep 2 n 4 0.5 su vns xu] \
    {{n 0.42 0.15 vssa trim0 trimb0} {n 0.42 0.15 vssa trim1 trimb1} \
    {n 0.42 0.15 vssa trim2 trimb2} {n 0.42 0.15 vssa trim3 trimb3}}]

# standby, follower, cascode bias diodes, up trim switches
set row(n3) [concat {{n 1 1 a vsb b} {nl 1 0.5 vdda a vpc} {n 1 1 sbrep vsb vsb}} \
    [rep 2 n 5 1 vssa sbrep sbrep] {{n 0.5 4 vssa vnc vnc} {n 0.42 8 vssa vns vns} \
    {n 1 0.15 vssa trim0 tu0} {n 2 0.15 vssa trim1 tu1} {n 4 0.15 vssa trim2 tu2}} \
    [rep 2 n 4 0.15 vssa trim3 tu3]]

# nfet legs on vbn in the order of the pfet legs
set unit(4) {n 4 1 tu3 vbn su}
set unit(3) {n 4 1 tu2 vbn su}
set unit(2) {n 4 1 tu1 vbn su}
set unit(1) {n 4 1 tu0 vbn su}
set unit(0) {n 4 1 vssa vbn su}
set unit(r) {n 4 1 vssa vbn vbn}
set unit(v) {n 4 1 vssa vbn vpc}
set legs {}
foreach key {4 3 4 2 4 3 4 1 r v 0 4 3 4 2 4 3 4} { lappend legs $unit($key) }
set row(n4) [concat {{n 1 1 vssa vbn vps} {n 4 1 vssa vssa vssa}} $legs {{n 4 1 vssa vssa vssa}}]

# rows top to bottom; the two steering rows turn their gates to the channel
# between them, so each switch line is one short track, and the mirrors face
# each other across the vctrl channel
set rows {p1 p2 p3 n2 n3 p4 n1 n4}
foreach name $rows { set gateup($name) [expr {[string index $name 0] eq "p"}] }
set gateup(p3) 0
set gateup(n2) 1

# channels: one track a net, in the order of the two lists, nets of the row
# above first so that stubs from above and below do not cross
set channel(0) {{} {vdda iref}}
set channel(1) {{vdda iref vbn sd td0 td1 td2 td3 vnc vns vsb} {vps trimb0 trimb1 trimb2 trimb3 trim0 trim1 trim2 trim3}}
set channel(2) {{sd td0 td1 td2 td3 trimb0 trimb1 trimb2 trimb3 vdda xd} {xd vdda b dd du vps xu a}}
# static trim lines keep each switch line apart from its complement
set channel(3) {{vps du up trim0 upb trim1 dn trim2 dnb trim3} {dd vns}}
set channel(4) {{xu du xd dd su trimb0 trimb1 trimb2 trimb3 a b vssa} {vssa vdda vpc sbrep vsb vnc vns tu0 tu1 tu2 tu3}}
set channel(5) {{trim0 trim1 trim2 trim3 vns vnc sbrep vsb a} {a vpc vdda}}
# vctrl sits alone between the two mirrors
set channel(6) {{vdda a1 a o1 vctrl} {vctrl o2 b b1 vssa}}
set channel(7) {{vnc b vssa} {vssa tu0 tu1 tu2 tu3 su vbn vpc vps}}
set channel(8) {{vssa vbn} {}}

# the steered nodes drop through lanes between the two steering rows
set spines(lane) {xu du xd dd}
set spines(left) {a vps b vpc vns vnc vsb sbrep}
set spines(right) {vdda vssa iref vbn sd su td0 td1 td2 td3 tu0 tu1 tu2 tu3 trimb0 trimb1 trimb2 trimb3 trim0 trim1 trim2 trim3}

set pitch 0.75
set clear 0.6
set gap 0.6

proc widest {name} {
    global row
    set most 0
    foreach device $row($name) { set most [expr {max($most, [lindex $device 1])}] }
    return $most
}

# vertical plan: channel tracks and row diffusion edges, top down
proc tracks {index cursor} {
    global channel pitch track span
    lassign $channel($index) upper lower
    set y $cursor
    set last $y
    foreach net [concat $upper $lower] {
        if {[info exists track($index,$net)]} continue
        set track($index,$net) $y
        set last $y
        set y [expr {$y - $pitch}]
    }
    set span($index) [list $cursor $last]
    return $last
}

set cursor 0.0
set cursor [tracks 0 $cursor]
set index 1
foreach name $rows {
    set w [widest $name]
    if {$gateup($name)} {
        set top($name) [expr {$cursor - $clear - 0.745}]
        set bottom($name) [expr {$top($name) - $w}]
        set low($name) [expr {$bottom($name) - 0.96}]
        set high($name) [expr {$top($name) + 0.745}]
    } else {
        set high($name) [expr {$cursor - $clear}]
        set top($name) [expr {$high($name) - 0.96}]
        set bottom($name) [expr {$top($name) - $w}]
        set low($name) [expr {$bottom($name) - 0.70}]
    }
    set cursor [tracks $index [expr {$low($name) - $clear}]]
    incr index
}

# devices and stubs
set count 0
set right 0.0
set index 0
foreach name $rows {
    set pfet [expr {[string index $name 0] eq "p"}]
    set above $index
    set below [expr {$index + 1}]
    set x [expr {$name eq "n2" ? $width(p3) + 0.4 + 1.0 * [llength $spines(lane)] : 0.0}]
    foreach device $row($name) {
        lassign $device kind w l left gate drain
        set half [expr {$l / 2.0 + ($pfet ? 0.47 : 0.29)}]
        set centre [expr {$x + $half}]
        if {$gateup($name)} {
            set diffbottom [expr {$top($name) - $w}]
            set difftop $top($name)
            set base [expr {$diffbottom - ($pfet ? 0.31 : 0.13)}]
        } else {
            set diffbottom $bottom($name)
            set difftop [expr {$bottom($name) + $w}]
            set base [expr {$diffbottom - ($pfet ? 0.5 : 0.44)}]
        }
        box [grid $x]um [grid $base]um [grid $x]um [grid $base]um
        magic::gencell sky130::$model($kind) d[incr count] w $w l $l nf 1 guard 0 \
            topc $gateup($name) botc [expr {!$gateup($name)}]
        set offset [expr {$l / 2.0 + 0.145}]
        set stripe [list [expr {$centre - $offset}] $left 0.30 [expr {$centre + $offset}] $drain 0.80]
        if {$gateup($name)} {
            # gate up to the channel above, source and drain down
            set gy [expr {$difftop + 0.585}]
            rect m1 [expr {$centre - 0.16}] [expr {$difftop + 0.3}] [expr {$centre + 0.16}] [expr {$difftop + 0.745}]
            via1 $centre $gy
            set ty $track($above,$gate)
            rect m2 [expr {$centre - 0.1}] $gy [expr {$centre + 0.1}] $ty
            via2 $centre $ty
            lappend stubs($above,$ty) $centre
            set net($above,$ty) $gate
            foreach {sx snet drop} $stripe {
                set sy [expr {$diffbottom - $drop}]
                rect m1 [expr {$sx - 0.115}] [expr {$sy - 0.05}] [expr {$sx + 0.115}] [expr {$diffbottom + 0.05}]
                via1 $sx $sy
                set ty $track($below,$snet)
                rect m2 [expr {$sx - 0.1}] $ty [expr {$sx + 0.1}] $sy
                via2 $sx $ty
                lappend stubs($below,$ty) $sx
                set net($below,$ty) $snet
            }
        } else {
            # source and drain up to the channel above, gate down
            set gy [expr {$diffbottom - 0.54}]
            rect m1 [expr {$centre - 0.16}] [expr {$diffbottom - 0.70}] [expr {$centre + 0.16}] [expr {$diffbottom - 0.3}]
            via1 $centre $gy
            set ty $track($below,$gate)
            rect m2 [expr {$centre - 0.1}] $ty [expr {$centre + 0.1}] $gy
            via2 $centre $ty
            lappend stubs($below,$ty) $centre
            set net($below,$ty) $gate
            foreach {sx snet drop} $stripe {
                set sy [expr {$difftop + $drop}]
                rect m1 [expr {$sx - 0.115}] [expr {$difftop - 0.05}] [expr {$sx + 0.115}] [expr {$sy + 0.05}]
                via1 $sx $sy
                set ty $track($above,$snet)
                rect m2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $ty
                via2 $sx $ty
                lappend stubs($above,$ty) $sx
                set net($above,$ty) $snet
            }
        }
        set x [expr {$x + 2 * $half + $gap}]
    }
    set right [expr {max($right, $x)}]
    set width($name) $x
    incr index
}

# guard rings: ntap around each pfet group, ptap around each nfet group
set ringleft -1.6
set ringright [expr {$right + 1.0}]
set rings {}
foreach {tap first last} {nsubdiff p1 p3 psubdiff n2 n3 nsubdiff p4 p4 psubdiff n1 n4} {
    set ringtop [expr {$high($first) + ($first eq "p1" ? 2.5 : 1.2)}]
    set ringbottom [expr {$low($last) - ($last eq "n4" ? 2.5 : 1.2)}]
    lappend rings [list $tap $ringbottom $ringtop]
}

# a frame between two insets of a rectangle
proc frame {layer x1 y1 x2 y2 a b} {
    rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    rect $layer [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}]
    rect $layer [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
}

# tap contacts on the outer half, li to m1 contacts on the inner half
proc ring {tap contact x1 y1 x2 y2} {
    frame $tap $x1 $y1 $x2 $y2 0 0.8
    frame li $x1 $y1 $x2 $y2 0 0.8
    frame $contact $x1 $y1 $x2 $y2 0.12 0.29
    frame mcon $x1 $y1 $x2 $y2 0.58 0.75
    frame m1 $x1 $y1 $x2 $y2 0.46 0.84
}

# tap strips across the channels keep every diffusion within latch-up reach of a tap
proc strip {tap contact x1 x2 y} {
    rect $tap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.52}] [expr {$y - 0.085}] [expr {$x2 - 0.52}] [expr {$y + 0.085}]
}
foreach {index tap contact} {1 nsubdiff nsubdiffcont 2 nsubdiff nsubdiffcont \
        4 psubdiff psubdiffcont 7 psubdiff psubdiffcont} {
    lassign $span($index) first last
    strip $tap $contact [expr {$ringleft + 0.4}] [expr {$ringright - 0.4}] [expr {($first + $last) / 2.0}]
}

foreach item $rings {
    lassign $item tap ringbottom ringtop
    if {$tap eq "nsubdiff"} {
        rect nwell [expr {$ringleft - 0.3}] [expr {$ringbottom - 0.3}] [expr {$ringright + 0.3}] [expr {$ringtop + 0.3}]
        ring nsubdiff nsubdiffcont $ringleft $ringbottom $ringright $ringtop
    } else {
        ring psubdiff psubdiffcont $ringleft $ringbottom $ringright $ringtop
    }
}

# tracks out to the spines; every net with more than one track has a spine
set leftspine [expr {$ringleft - 1.4}]
set rightspine [expr {$ringright + 1.4}]
foreach side {left right lane} {
    set k 0
    foreach name $spines($side) {
        set spinex($name) [expr {$side eq "left" ? $leftspine - 0.6 * $k : \
            ($side eq "right" ? $rightspine + 0.6 * $k : $width(p3) + 0.3 + 1.0 * $k)}]
        incr k
    }
}
foreach key [array names net] {
    lassign [split $key ,] index ty
    set name $net($key)
    lappend trackys($name) $ty
}
foreach key [array names net] {
    lassign [split $key ,] index ty
    set name $net($key)
    set xs [lsort -real $stubs($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {[llength $trackys($name)] > 1} {
        if {![info exists spinex($name)]} { error "net $name has no spine" }
        set x1 [expr {min($x1, $spinex($name) - 0.3)}]
        set x2 [expr {max($x2, $spinex($name) + 0.3)}]
        via2 $spinex($name) $ty
    }
    rect m3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    set trackend($name) [list $x1 $ty]
    # body ties where a supply track crosses its ring
    foreach item $rings {
        lassign $item tap ringbottom ringtop
        set supply [expr {$tap eq "nsubdiff" ? "vdda" : "vssa"}]
        if {$name ne $supply || $ty < $ringbottom + 0.2 || $ty > $ringtop - 0.2} continue
        set step [expr {$ty + 1.07 <= $ringtop ? 0.45 : -0.45}]
        set tx [expr {$x1 < $ringleft ? $ringleft + 0.65 : $ringright - 0.65}]
        via1 $tx [expr {$ty + $step}]
        rect m2 [expr {$tx - 0.16}] $ty [expr {$tx + 0.16}] [expr {$ty + $step}]
        via2 $tx $ty
    }
}
foreach name [array names spinex] {
    if {![info exists trackys($name)]} { error "spine $name has no track" }
    set ys [lsort -real $trackys($name)]
    rect m2 [expr {$spinex($name) - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$spinex($name) + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

# ports on their tracks
foreach name {up upb dn dnb trim0 trim1 trim2 trim3 iref vctrl vdda vssa} {
    lassign $trackend($name) x y
    box [grid $x]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.4}]]um [grid [expr {$y + 0.2}]]um
    label $name c metal3
}

select top cell
puts "pll_cp bbox [box values]"
writeall force
gds write pll_cp.gds
