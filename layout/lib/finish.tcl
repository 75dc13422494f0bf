# design rule report and the cell written out, for scripts run by magic in batch

proc finish {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "drc errors: [drc list count total]"
    foreach {why places} [drc listall why] {
        puts "drc: $why, [llength $places] at [lrange $places 0 2]"
    }
    writeall force
    gds write $cell
    quit -noprompt
}
