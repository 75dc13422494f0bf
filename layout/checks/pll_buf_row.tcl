# eight buffers abutted on their pitch, as the phases are placed, checked with Magic's full rules

drc off
snap internal
gds read pll_buf.gds
cellname rename (UNNAMED) pll_buf_row
load pll_buf_row

set pitch 6.775
for {set index 0} {$index < 8} {incr index} {
    set x [format %.3f [expr {$index * $pitch}]]
    box ${x}um 0um ${x}um 0um
    getcell pll_buf child 0 0 parent ${x}um 0um
}

select top cell
drc on
drc check
drc catchup
puts "row drc errors: [drc list count total]"
foreach {why places} [drc listall why] {
    puts "drc: $why, [llength $places] at [lrange $places 0 2]"
}
puts "row size: [box size]"
quit -noprompt
