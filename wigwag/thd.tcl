# THD of AP+ and AP- for a sine at the measured f0, from the thd bench's files
# tclsh wigwag/thd.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::thd 1.0

namespace eval ::wigwag::thd {
    variable periods 10
    variable harmonics 10
    variable levels {20 80}
}

# The f0 at which the bench ran the sine
proc ::wigwag::thd::frequency {path} {
    set name [file tail $path]
    set values [dict get [::wigwag::measure::read_columns thd $path f0_hz] f0_hz]
    if {[llength $values] != 1} {
        error "thd: $name holds [llength $values] rows, not one"
    }
    set f0 [lindex $values 0]
    if {$f0 <= 0} {
        error "thd: $name gives f0 = $f0 Hz, not a positive frequency"
    }
    return $f0
}

# THD in percent of AP+ and AP- over the last periods of one run
proc ::wigwag::thd::run {path f0} {
    variable periods
    variable harmonics
    set name [file tail $path]
    set columns [::wigwag::measure::read_columns thd $path {time app apn}]

    # The DFT in measure::thd assumes even sampling, so a run that was not
    # linearized is refused here rather than read with a skewed spectrum.
    set times [dict get $columns time]
    set count [llength $times]
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / max(1, $count - 1)}]
    if {$step <= 0} {
        error "thd: $name has no rising time axis"
    }
    set index 0
    foreach time $times {
        if {abs($time - $start - $index * $step) > 0.01 * $step} {
            error "thd: $name: uneven time step near $time s"
        }
        incr index
    }

    set result {}
    foreach output {app apn} {
        if {[catch {
            set tail [::wigwag::measure::last_periods $times [dict get $columns $output] $f0 $periods]
            ::wigwag::measure::thd $tail $periods $harmonics
        } value]} {
            regsub {^measure: } $value {} value
            error "thd: $name $output: $value"
        }
        lappend result $value
    }
    return $result
}

# Figure lines
proc ::wigwag::thd::report {folder} {
    variable levels
    set f0 [frequency [file join $folder thd_f0.txt]]
    set lines {}
    foreach level $levels {
        lassign [run [file join $folder thd_$level.txt] $f0] app apn
        lappend lines [format "app%d_pct = %.4f" $level $app] [format "apn%d_pct = %.4f" $level $apn]
    }
    lappend lines [format "thd_f0_hz = %.1f" $f0]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post thd $argv ::wigwag::thd::report
}
