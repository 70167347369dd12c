# Figures printed by `signoff sim` for one bench and corner

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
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
