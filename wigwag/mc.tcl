# Allpass figures of one mismatch sample from the mc bench's file mc.txt
# tclsh wigwag/mc.tcl [--prediction PATH] [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR, the corner is $SIGNOFF_CORNER)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package require wigwag::prediction
package require wigwag::ac
package provide wigwag::mc 1.0

namespace eval ::wigwag::mc {
    variable columns {frequency app_re app_im apn_re apn_im}
    variable nominal 8
    variable density 10
}

# The sample's response, checked, with the phases app_deg and apn_deg
proc ::wigwag::mc::response {path} {
    variable columns
    set name [file tail $path]
    set table [::wigwag::measure::read_columns mc $path $columns]

    set previous 0
    foreach frequency [dict get $table frequency] {
        if {$frequency <= $previous} {
            error "mc: $name: frequencies must be positive and rising"
        }
        set previous $frequency
    }

    # sense of both outputs well below f0
    if {[lindex [dict get $table app_re] 0] >= 0} {
        error "mc: $name: AP+ starts with a real part that is not negative, so AP+ and AP- are swapped or AP+ is inverted"
    }
    if {[lindex [dict get $table apn_re] 0] <= 0} {
        error "mc: $name: AP- starts with a real part that is not positive, so AP+ and AP- are swapped or AP- is inverted"
    }

    foreach output {app apn} floor {0 -180} {
        set phases [::wigwag::measure::unwrap [dict get $table ${output}_re] [dict get $table ${output}_im]]
        dict set table ${output}_deg [::wigwag::ac::branch $phases $floor]
    }
    return $table
}

# The sweep must hold a decade either side of both the measured and the
# predicted f0, with at least density points a decade there and no wider gap
proc ::wigwag::mc::covers {table name low high} {
    variable density
    set frequencies [dict get $table frequency]
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error [format "mc: %s covers %.4g to %.4g Hz, not %.4g to %.4g Hz" \
            $name [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
    set inside 0
    foreach frequency $frequencies {
        if {$frequency >= $low && $frequency <= $high} {
            incr inside
        }
    }
    set needed [expr {int(ceil($density * log10($high / $low)))}]
    if {$inside < $needed} {
        error [format "mc: %s has %d points from %.4g to %.4g Hz, fewer than %d" $name $inside $low $high $needed]
    }

    # points bunched near f0 must not hide a gap elsewhere in the band
    set previous {}
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency > $low && $previous < $high
                && log10($frequency / $previous) > 1.0001 / $density} {
            error [format "mc: %s has no point from %.4g to %.4g Hz, a gap wider than 1/%d decade" \
                $name $previous $frequency $density]
        }
        set previous $frequency
    }
}

# Figure lines of one sample. The gain is the signed largest deviation from
# 0 dB between a decade below and above the sample's own f0, and the phases
# are read at the predicted f0 of the nominal code. The gains at the band
# edges (low at f0/10, high at 10 f0) are printed for the matching budget,
# which treats the loop error and the output error apart.
proc ::wigwag::mc::report {folder prediction corner} {
    variable nominal
    set predicted [dict get [::wigwag::prediction::corner $prediction $corner] $nominal]
    set path [file join $folder mc.txt]
    set name [file tail $path]
    set table [response $path]
    if {[catch {::wigwag::measure::crossing [dict get $table frequency] [dict get $table app_deg] 90} f0]} {
        error "mc: $name: the AP+ phase never crosses 90 deg"
    }
    covers $table $name [expr {min($f0, $predicted) / 10.0}] [expr {max($f0, $predicted) * 10.0}]

    set frequencies [dict get $table frequency]
    set lines [list [format "f0_hz = %.1f" $f0]]
    foreach output {app apn} {
        set gains [::wigwag::measure::gain_db [dict get $table ${output}_re] [dict get $table ${output}_im]]
        set deviation [dict get [::wigwag::measure::band_split $frequencies $gains $f0] deviation]
        lappend lines [format "gain_%s_dev_db = %.4f" $output $deviation]
        set edges($output) [list \
            [::wigwag::measure::at $frequencies $gains [expr {$f0 / 10.0}]] \
            [::wigwag::measure::at $frequencies $gains [expr {$f0 * 10.0}]]]
    }
    foreach output {app apn} {
        set phase [::wigwag::measure::at $frequencies [dict get $table ${output}_deg] $predicted]
        lappend lines [format "phase_%s_deg = %.3f" $output $phase]
    }
    foreach output {app apn} {
        lassign $edges($output) low high
        lappend lines [format "%s_low_db = %.4f" $output $low] [format "%s_high_db = %.4f" $output $high]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post mc $argv ::wigwag::mc::report -prediction
}
