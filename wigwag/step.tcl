# Residual of AP+ and AP- after an input current step, from the step bench's files
# tclsh wigwag/step.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::step 1.0

namespace eval ::wigwag::step {
    variable periods 20
    variable tail 4
}

# f0, step and start time of the run, as a dict
proc ::wigwag::step::setting {path} {
    set name [file tail $path]
    set columns [::wigwag::measure::read_columns step $path {f0_hz step_a start_s}]
    set result [dict create]
    foreach column {f0_hz step_a start_s} {
        set values [dict get $columns $column]
        if {[llength $values] != 1} {
            error "step: $name holds [llength $values] rows, not one"
        }
        dict set result $column [lindex $values 0]
    }
    if {[dict get $result f0_hz] <= 0} {
        error "step: $name gives f0 = [dict get $result f0_hz] Hz, not a positive frequency"
    }
    if {[dict get $result step_a] == 0} {
        error "step: $name gives a step of zero"
    }
    if {[dict get $result start_s] < 0} {
        error "step: $name gives a negative start time"
    }
    return $result
}

# Figure lines
proc ::wigwag::step::report {folder} {
    variable periods
    variable tail
    set setting [setting [file join $folder step_info.txt]]
    dict with setting {}
    set columns [::wigwag::measure::read_columns step [file join $folder step.txt] {time app apn}]

    # The window is measured from the step, so a run that stops elsewhere
    # would put the last fifth at the wrong place.
    set window [expr {$periods / $f0_hz}]
    set end [lindex [dict get $columns time] end]
    set expected [expr {$start_s + $window}]
    if {abs($end - $expected) > 0.01 * $window} {
        error [format "step: step.txt ends at %.6g s, not at start_s + %d/f0 = %.6g s" $end $periods $expected]
    }

    set lines {}
    set worst 0.0
    foreach output {app apn} {
        if {[catch {::wigwag::measure::ripple [dict get $columns time] [dict get $columns $output] [expr {$tail / $f0_hz}]} swing]} {
            regsub {^measure: } $swing {} swing
            error "step: step.txt $output: $swing"
        }
        set residual [expr {100.0 * $swing / abs($step_a)}]
        set worst [expr {max($worst, $residual)}]
        lappend lines [format "residual_%s_pct = %.4f" $output $residual]
    }
    return [linsert $lines 0 [format "residual_pct = %.4f" $worst]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post step $argv ::wigwag::step::report
}
