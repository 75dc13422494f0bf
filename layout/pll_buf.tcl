# The output and first inverters are two pfet and two nfet fingers each in the left columns, the tap
# stage one column on the right. Gates are joined by poly across the channel and drains by metal1, so
# the channel holds only two metal2 tracks. Rails, wells and taps run the whole width and stop at the
# cell's sides, so cells abut in a row on one pitch. Units are um.

source [file join [file dirname [info script]] lib shapes.tcl]
source [file join [file dirname [info script]] lib finish.tcl]

drc off
snap internal
cellname rename (UNNAMED) pll_buf

set width 6.775
set height 10.85
set ndiff_top 4.0
set pdiff_bottom 5.9
set mid_y 4.6
set out_y 5.2

# via1 with metal1 run on vertically and metal2 horizontally, narrow enough to sit beside a drain line
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# poly head with a contact up to metal2
proc gate_contact {x y} {
    square poly $x $y 0.33
    square polycont $x $y 0.17
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square viali $x $y 0.17
    via $x $y
}

# one finger, source pad on the left and drain pad on the right
proc finger {name model x w} {
    global ndiff_top pdiff_bottom
    if {[string match *pfet* $model]} {
        set y [expr {$pdiff_bottom + $w / 2.0}]
    } else {
        set y [expr {$ndiff_top - $w / 2.0}]
    }
    device $name sky130_fd_pr__$model $w 0.15 {topc 0 botc 0} $x $y
}

# columns: output fingers, first and tap stages
set columns {
    0.8  pfet_01v8_hvt 3.1  1.4  mid out
    2.0  pfet_01v8_hvt 3.1  1.4  mid out
    3.25 pfet_01v8     2.8  1.5  in  mid
    4.5  pfet_01v8     2.8  1.5  in  mid
    5.75 pfet_01v8     0.84 0.42 mid tap
}
set names {xpo1 xno1 xpo2 xno2 xpi1 xni1 xpi2 xni2 xpt xnt}

set index 0
foreach {x pmodel wp wn gate drain} $columns {
    finger [lindex $names $index] $pmodel $x $wp
    finger [lindex $names [expr {$index + 1}]] nfet_01v8 $x $wn
    incr index 2

    # gates joined across the channel
    vline poly $x [expr {$ndiff_top + 0.1}] [expr {$pdiff_bottom - 0.1}] 0.15

    # sources to the rails
    set pdiff_top [expr {$pdiff_bottom + $wp}]
    set ndiff_bottom [expr {$ndiff_top - $wn}]
    vline metal1 [expr {$x - 0.22}] [expr {$pdiff_top - 0.1}] [expr {$height - 0.2}]
    vline metal1 [expr {$x - 0.22}] 0.2 [expr {$ndiff_bottom + 0.1}]

    # drains joined across the channel
    vline metal1 [expr {$x + 0.22}] [expr {$ndiff_top - 0.1}] [expr {$pdiff_bottom + 0.1}]

    # gate contact left of the poly, on the track of its net
    gate_contact [expr {$x - 0.18}] [expr {$gate eq "mid" ? $mid_y : $out_y}]
}

# tracks
set x1 [lindex $columns 0]
set x2 [lindex $columns 6]
set x3 [lindex $columns 12]
set x4 [lindex $columns 18]
set x5 [lindex $columns 24]
via [expr {$x3 + 0.22}] $mid_y
via [expr {$x4 + 0.22}] $mid_y
hline metal2 $mid_y [expr {$x1 - 0.38}] [expr {$x5 + 0.02}] 0.26
via [expr {$x1 + 0.22}] $out_y
via [expr {$x2 + 0.22}] $out_y
hline metal2 $out_y [expr {$x1 + 0.02}] [expr {$x2 + 0.42}] 0.26

# in joins the two first-stage gates on the upper track
hline metal2 $out_y [expr {$x3 - 0.38}] [expr {$x4 + 0.02}] 0.26
via [expr {$x5 + 0.22}] $out_y

# one hvt implant over both output pfets
rect hvtp [expr {$x1 - 0.6}] [expr {$pdiff_bottom - 0.4}] [expr {$x2 + 0.6}] [expr {$pdiff_bottom + 3.5}]

# wells, taps and rails
rect nwell 0 [expr {$pdiff_bottom - 0.5}] $width $height
tap psubdiff psubdiffcont 0.33 0.4 [expr {$width - 0.4}]
tap nsubdiff nsubdiffcont 10.46 0.4 [expr {$width - 0.4}]
rect metal1 0 0 $width 0.54
rect metal1 0 [expr {$height - 0.54}] $width $height

# port labels in the schematic's order
set ports [list \
    in [list [expr {$x3 - 0.18}] $out_y metal2] out [list [expr {($x1 + $x2) / 2.0 + 0.22}] $out_y metal2] \
    tap [list [expr {$x5 + 0.22}] $out_y metal2] \
    vdda [list 0.1 [expr {$height - 0.24}] metal1] vssa [list 0.1 0.24 metal1]]
set index 1
foreach {name place} $ports {
    lassign $place x y layer
    box [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "bbox: [box values]"
finish pll_buf
