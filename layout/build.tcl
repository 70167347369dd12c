# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL NETLIST [PLACEMENT [NETLIST ...]]

source [file join [file dirname [info script]] generator.tcl]

set arguments [lrange $argv [expr {[lsearch -glob $argv *[file tail [info script]]] + 1}] end]
if {[llength $arguments] < 2} {
    puts stderr "usage: build.tcl CELL NETLIST \[PLACEMENT \[NETLIST ...\]\]"
    exit 2
}
set netlists [lassign $arguments cell netlist placement]
if {$placement eq ""} {
    set placement [file join layout $cell.place.tcl]
}

if {[catch {layout::build $cell [list $netlist {*}$netlists] $placement build/layout} message]} {
    if {[string match "layout: *" $message]} {
        puts stderr $message
    } else {
        puts stderr "layout: $::errorInfo"
    }
    exit 1
}
exit 0
