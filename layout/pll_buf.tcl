# The output inverter is two pfet and two nfet fingers in the left columns, the second, first and
# tap stages one column each on the right. Gates are joined by poly across the channel and drains
# by metal1, so the channel holds only two metal2 tracks. Rails, wells and taps run the whole width and stop at
# the cell's sides, so cells abut in a row on one pitch. Units are um.

drc off
snap internal
cellname rename (UNNAMED) pll_buf

set width 6.775
set height 10.85
set ndiff_top 4.0
set pdiff_bottom 5.9
set in_y 4.6
set out_y 5.2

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

# via1 with metal1 run on vertically and metal2 horizontally
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# poly head with a contact up to metal2
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via $x $y
}

# substrate or well tap under a rail, contacted to it along its length
proc tap {diffusion contact y x1 x2} {
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# one finger, source pad on the left and drain pad on the right
proc device {name type x w} {
    global ndiff_top pdiff_bottom
    if {$type eq "p"} {
        set y [expr {$pdiff_bottom + $w / 2.0}]
    } else {
        set y [expr {$ndiff_top - $w / 2.0}]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 0 botc 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
    identify $name
}

# columns: output fingers, second, first and tap stages
set columns {
    0.8  3.1  1.5  drive out
    2.0  3.1  1.5  drive out
    3.25 2.6  1.3  mid   drive
    4.5  0.84 0.42 in    mid
    5.75 0.84 0.42 mid   tap
}
set names {xpo1 xno1 xpo2 xno2 xpm xnm xpi xni xpt xnt}

set index 0
foreach {x wp wn gate drain} $columns {
    device [lindex $names $index] p $x $wp
    device [lindex $names [expr {$index + 1}]] n $x $wn
    incr index 2

    # gates joined across the channel
    vline poly $x [expr {$ndiff_top + 0.1}] [expr {$pdiff_bottom - 0.1}] 0.15

    # sources to the rails
    set pdiff_top [expr {$pdiff_bottom + $wp}]
    set ndiff_bottom [expr {$ndiff_top - $wn}]
    vline metal1 [expr {$x - 0.22}] [expr {$pdiff_top - 0.1}] [expr {$height - 0.2}] 0.23
    vline metal1 [expr {$x - 0.22}] 0.2 [expr {$ndiff_bottom + 0.1}] 0.23

    # drains joined across the channel
    vline metal1 [expr {$x + 0.22}] [expr {$ndiff_top - 0.1}] [expr {$pdiff_bottom + 0.1}] 0.23

    # gate contact left of the poly, on the track of its net
    set contact_y [expr {$gate eq "mid" ? $out_y : $in_y}]
    gate_contact [expr {$x - 0.18}] $contact_y
}

# tracks
set x1 [lindex $columns 0]
set x2 [lindex $columns 5]
set x3 [lindex $columns 10]
set x4 [lindex $columns 15]
set x5 [lindex $columns 20]
via [expr {$x3 + 0.22}] $in_y
hline metal2 $in_y [expr {$x1 - 0.38}] [expr {$x3 + 0.42}] 0.26
via [expr {$x1 + 0.22}] $out_y
via [expr {$x2 + 0.22}] $out_y
hline metal2 $out_y [expr {$x1 + 0.02}] [expr {$x2 + 0.42}] 0.26
via [expr {$x4 + 0.22}] $out_y
hline metal2 $out_y [expr {$x3 - 0.38}] [expr {$x5 + 0.02}] 0.26
via [expr {$x5 + 0.22}] $in_y

# wells, taps and rails
rect nwell 0 [expr {$pdiff_bottom - 0.5}] $width $height
tap psubdiff psubdiffcont 0.33 0.4 [expr {$width - 0.4}]
tap nsubdiff nsubdiffcont 10.46 0.4 [expr {$width - 0.4}]
rect metal1 0 0 $width 0.54
rect metal1 0 [expr {$height - 0.54}] $width $height

# port labels in the schematic's order
set ports [list \
    in [list [expr {$x4 - 0.18}] $in_y metal2] out [list [expr {($x1 + $x2) / 2.0 + 0.22}] $out_y metal2] \
    tap [list [expr {$x5 + 0.22}] $in_y metal2] \
    vdda [list 0.1 [expr {$height - 0.24}] metal1] vssa [list 0.1 0.24 metal1]]
set index 1
foreach {name place} $ports {
    lassign $place x y layer
    box [fmt [expr {$x - 0.05}]]um [fmt [expr {$y - 0.05}]]um [fmt [expr {$x + 0.05}]]um [fmt [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why places} [drc listall why] {
    puts "drc: $why, [llength $places] at [lrange $places 0 2]"
}
puts "bbox: [box values]"

writeall force
gds write pll_buf
quit -noprompt
