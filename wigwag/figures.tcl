# Figures printed by `signoff sim` for one bench and corner

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package require csv
package provide wigwag::figures 1.0

namespace eval ::wigwag::figures {}

# The line "BENCH CORNER: name=value, name=value" as a dict; every name in
# wanted must be there with a number
proc ::wigwag::figures::parse {text bench corner wanted} {
    set pattern "^$bench $corner: (.*)$"
    if {![regexp -line $pattern $text -> body]} {
        error "figures: no line for $bench at $corner"
    }
    set result [dict create]
    foreach pair [split $body ,] {
        set pair [string trim $pair]
        if {![regexp {^([A-Za-z0-9_]+)=(\S+)$} $pair -> name value]} {
            error "figures: cannot read '$pair' for $bench at $corner"
        }
        if {![::wigwag::finite $value]} {
            error "figures: $name at $corner is '$value', not a number"
        }
        dict set result $name $value
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "figures: $bench at $corner printed no $name"
        }
    }
    return $result
}

# Lines of a sign-off values.csv as {row where value unit}, in the file's
# order; caller names whose error it is
proc ::wigwag::figures::values {path caller} {
    set name [file tail $path]
    if {![file readable $path]} {
        error "$caller: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$caller: $name does not begin with row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} cells] || [llength $cells] != 5} {
            error "$caller: $name line $number is not five cells"
        }
        lassign $cells row where value unit
        if {![::wigwag::finite $value]} {
            error "$caller: $name line $number: $row at $where is '$value', not a number"
        }
        lappend values [list $row $where $value $unit]
    }
    if {[llength $values] == 0} {
        error "$caller: $name holds no figure"
    }
    return $values
}
