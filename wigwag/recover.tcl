# Recovery of node cap on the allpass core, from the recover bench's file recover.txt
# tclsh wigwag/recover.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::recover 1.0

namespace eval ::wigwag::recover {
    variable codes {0 8 15}
    variable rails {vss vdd}
    variable columns {code high rail_v start_v cap_offset_v iin_offset_v}

    # .ic holds node cap through a large conductance, so a run that took it
    # starts within microvolts of its rail; one further off was never held there.
    variable slack 1e-3
}

# Offsets in mV of every run, as a dict from node (cap, iin) to a dict keyed
# "code K from RAIL"
proc ::wigwag::recover::runs {path} {
    variable codes
    variable rails
    variable columns
    variable slack
    set name [file tail $path]
    set table [::wigwag::measure::read_columns recover $path $columns]

    set offsets [dict create cap {} iin {}]
    foreach code [dict get $table code] high [dict get $table high] rail [dict get $table rail_v] \
            start [dict get $table start_v] cap [dict get $table cap_offset_v] iin [dict get $table iin_offset_v] {
        if {[lsearch -exact -real $codes $code] < 0 || ($high != 0 && $high != 1)} {
            error "recover: $name has a run of code $code with high $high, not one of codes $codes with high 0 or 1"
        }
        set run "code [expr {int($code)}] from [lindex $rails [expr {int($high)}]]"
        if {[dict exists $offsets cap $run]} {
            error "recover: $name holds $run twice"
        }
        if {abs($start - $rail) > $slack} {
            error [format "recover: %s starts node cap at %.4g V, not at its rail of %.4g V" $run $start $rail]
        }
        dict set offsets cap $run [expr {1000.0 * abs($cap)}]
        dict set offsets iin $run [expr {1000.0 * abs($iin)}]
    }

    foreach code $codes {
        foreach rail $rails {
            if {![dict exists $offsets cap "code $code from $rail"]} {
                error "recover: $name has no run of code $code from $rail"
            }
        }
    }
    return $offsets
}

# Figure lines
proc ::wigwag::recover::report {folder} {
    set offsets [runs [file join $folder recover.txt]]
    set lines {}
    foreach node {cap iin} {
        set offset [lindex [::wigwag::measure::greatest [dict get $offsets $node] recover] 1]
        lappend lines [format "core_%s_offset_mv = %.4f" $node $offset]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post recover $argv ::wigwag::recover::report
}
