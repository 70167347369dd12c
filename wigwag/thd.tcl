# THD of AP+ and AP- at every code, each a sine at its own measured f0, from the thd bench's files
# tclsh wigwag/thd.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::thd 1.0

namespace eval ::wigwag::thd {
    variable codes 16
    variable periods 10
    variable harmonics 10
    variable levels {20 80}
}

# The f0 of every code, as a dict from code (0 up) to Hz
proc ::wigwag::thd::frequencies {path} {
    variable codes
    set name [file tail $path]
    set table [::wigwag::measure::read_columns thd $path {code f0_hz}]
    set last [expr {$codes - 1}]

    set found [dict create]
    foreach code [dict get $table code] f0 [dict get $table f0_hz] {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code > $last} {
            error "thd: $name has code $code, not one of 0 to $last"
        }
        if {[dict exists $found $code]} {
            error "thd: $name holds code $code twice"
        }
        if {$f0 <= 0} {
            error "thd: $name gives f0 = $f0 Hz at code $code, not a positive frequency"
        }
        dict set found $code $f0
    }

    set result [dict create]
    for {set code 0} {$code <= $last} {incr code} {
        if {![dict exists $found $code]} {
            error "thd: $name has no f0 for code $code"
        }
        dict set result $code [dict get $found $code]
    }
    return $result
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
    set frequencies [frequencies [file join $folder thd_f0.txt]]

    # every run is read before any line is made
    set figures [dict create]
    dict for {code f0} $frequencies {
        foreach level $levels {
            lassign [run [file join $folder thd_${level}_$code.txt] $f0] app apn
            dict set figures app$level $code $app
            dict set figures apn$level $code $apn
        }
    }

    # Codes run from 0 up, so a tie keeps the lowest.
    set names [dict keys $figures]
    set worst [dict create]
    foreach name $names {
        dict set worst $name [::wigwag::measure::greatest [dict get $figures $name] thd]
    }

    set lines {}
    foreach name $names {
        lappend lines [format "%s_pct = %.4f" $name [lindex [dict get $worst $name] 1]]
    }
    foreach name $names {
        lappend lines [format "%s_code = %d" $name [lindex [dict get $worst $name] 0]]
    }
    dict for {code f0} $frequencies {
        foreach name $names {
            lappend lines [format "%s_pct_%d = %.4f" $name $code [dict get $figures $name $code]]
        }
        lappend lines [format "thd_f0_hz_%d = %.1f" $code $f0]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post thd $argv ::wigwag::thd::report
}
