# Tables of study/allpass/lead.tsv for doc/allpass.md
# tclsh study/allpass/report.tcl [TABLE]

lappend ::auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] wigwag]
package require wigwag::measure

namespace eval ::lead::report {
    # the lock corners and the two crossings that the specification pairs
    variable named {
        tt tt
        slow_cold ss_cold_1v71_high
        fast_hot ff_hot_1v89_low
        {ff, 1.89 V, 125 C, R and C high} ff_hot_1v89_high
        {ss, 1.71 V, 125 C, R and C low} ss_hot_1v71_low
    }
}

# The table as a dict variant -> crossings or lock -> corner -> figure ->
# value, lock holding the rows of the lock benches (corners written lock:NAME);
# an error row keeps its message under the figure error
proc ::lead::report::read_table {path} {
    if {![file readable $path]} {
        error "report: no $path"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    set table [dict create]
    set number 0
    set header 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line]} {
            continue
        }
        set cells [split $line \t]
        if {!$header} {
            if {$cells ne {variant corner figure value}} {
                error "report: $path line $number is not the header row"
            }
            set header 1
            continue
        }
        if {[llength $cells] != 4} {
            error "report: $path line $number has [llength $cells] cells, not 4"
        }
        lassign $cells variant corner figure value
        if {$figure ne "error" && ![::wigwag::finite $value]} {
            error "report: $path line $number: '$value' is not a number"
        }
        if {[string match lock:* $corner]} {
            dict set table $variant lock [string range $corner 5 end] $figure $value
        } else {
            dict set table $variant crossings $corner $figure $value
        }
    }
    if {!$header} {
        error "report: $path has no header row"
    }
    return $table
}

# Of two figures, the one of larger size with its sign; ties keep the first
proc ::lead::report::larger {figures first second} {
    foreach name [list $first $second] {
        if {![dict exists $figures $name]} {
            error "report: no figure $name"
        }
    }
    set pairs [list $first [dict get $figures $first] $second [dict get $figures $second]]
    return [lindex [::wigwag::measure::largest $pairs report] 1]
}

# Signed deviation of code 8 about its own f0, the larger of AP+ and AP-
proc ::lead::report::code8 {figures} {
    return [larger $figures gain_app_dev_db_8 gain_apn_dev_db_8]
}

# The corner of largest size of a figure over a variant's corners, as
# {corner value}; corners with an error row count as worst. Ties keep the
# first.
proc ::lead::report::worst {corners script} {
    if {[dict size $corners] == 0} {
        error "report: no corners"
    }
    set values {}
    dict for {corner figures} $corners {
        if {[dict exists $figures error]} {
            return [list $corner error]
        }
        lappend values $corner [apply [list figures $script] $figures]
    }
    return [::wigwag::measure::largest $values report]
}

# Largest size over every code and both outputs, signed
proc ::lead::report::codes {figures} {
    return [larger $figures codes_greatest_db codes_least_db]
}

proc ::lead::report::cell {corners corner script} {
    if {![dict exists $corners $corner]} {
        return "not run"
    }
    set figures [dict get $corners $corner]
    if {[dict exists $figures error]} {
        return "no figure"
    }
    return [format %+.2f [apply [list figures $script] $figures]]
}

# The largest loop_hf_peak over the lock corners; "not run" without loop
# bench rows, and "no figure" where the bench ran but the peak went
# unmeasured (a loop resting away from vcm)
proc ::lead::report::loop {lock} {
    set values {}
    set ran 0
    dict for {corner figures} $lock {
        if {[dict exists $figures loop_hf_peak]} {
            lappend values [dict get $figures loop_hf_peak]
        }
        if {[llength [dict keys $figures loop_*]] > 0} {
            set ran 1
        }
    }
    if {[llength $values] == 0} {
        return [expr {$ran ? "no figure" : "not run"}]
    }
    if {[llength $values] != 3} {
        error "report: loop_hf_peak at [llength $values] lock corners, not 3"
    }
    return [format %.2f [tcl::mathfunc::max {*}$values]]
}

# Markdown lines: code 8 at the named corners, the worst crossing at code 8
# and over every code, and loop_hf_peak at its worst lock corner
proc ::lead::report::lines {table} {
    variable named
    set heads [concat variant [dict keys $named] {{worst crossing, code 8} {worst crossing, every code} {loop_hf_peak (dB)}}]
    set lines [list "| [join $heads { | }] |" "|[string repeat {---|} [llength $heads]]"]
    dict for {variant parts} $table {
        if {![dict exists $parts crossings]} {
            error "report: $variant has no crossing rows"
        }
        set corners [dict get $parts crossings]
        set row [list $variant]
        dict for {label corner} $named {
            lappend row [cell $corners $corner {::lead::report::code8 $figures}]
        }
        foreach script {{::lead::report::code8 $figures} {::lead::report::codes $figures}} {
            lassign [worst $corners $script] corner value
            lappend row [expr {$value eq "error" ? "no figure at $corner" : [format "%+.2f at %s" $value $corner]}]
        }
        lappend row [loop [expr {[dict exists $parts lock] ? [dict get $parts lock] : {}}]]
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [file normalize [info script]]] lead.tsv]}]
    if {[catch {::lead::report::lines [::lead::report::read_table $path]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
