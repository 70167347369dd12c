# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gds.tcl CELL

set arguments [lrange $argv [expr {[lsearch -glob $argv *[file tail [info script]]] + 1}] end]
if {[llength $arguments] != 1} {
    puts stderr "usage: gds.tcl CELL"
    exit 2
}
set cell [lindex $arguments 0]
set folder build/layout
if {![file readable [file join $folder $cell.mag]]} {
    puts stderr "layout: no saved cell [file join $folder $cell.mag]"
    exit 1
}

cd $folder
if {[catch {load $cell; gds write $cell.gds} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
