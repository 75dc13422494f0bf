# shapes in um on the 5 nm grid, for scripts run by magic in batch

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# substrate or well tap strip with a metal1 rail along it
proc tap {diffusion contact y x1 x2} {
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    hline metal1 $y [expr {$x1 - 0.08}] [expr {$x2 + 0.08}] 0.5
}

# A kit device generated once for each size and placed as a subcell with its origin at x y.
proc device {name model w l options x y} {
    global generated
    set key [list $model $w $l $options]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 {*}$options
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $generated($key) child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}
