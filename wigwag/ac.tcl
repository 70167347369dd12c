# Allpass f0, gain and phase of every code, the gain of every code about its
# own f0 and the response up to 1 GHz, from the ac bench's files ac_CODE.txt
# tclsh wigwag/ac.tcl [--prediction PATH] [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR, the corner is $SIGNOFF_CORNER)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package require wigwag::hf
package require wigwag::prediction
package provide wigwag::ac 1.0

namespace eval ::wigwag::ac {
    variable columns {frequency app_re app_im apn_re apn_im vin_re vin_im}
    variable nominal 8
    variable density 10
}

# Phases shifted by whole turns so the first lies in (floor, floor + 360]
proc ::wigwag::ac::branch {phases floor} {
    set turns [expr {ceil(([lindex $phases 0] - $floor) / 360.0) - 1}]
    return [lmap phase $phases {expr {$phase - 360.0 * $turns}}]
}

# One response file, checked, as its columns plus the phases app_deg and
# apn_deg. The sweep must run from a decade below the predicted f0 to ten
# times it, with at least density points a decade over that stretch.
proc ::wigwag::ac::response {path predicted} {
    variable columns
    variable density
    set name [file tail $path]
    set table [::wigwag::measure::read_columns ac $path $columns]

    # sweep
    set frequencies [dict get $table frequency]
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "ac: $name: frequencies must be positive and rising"
        }
        set previous $frequency
    }
    set low [expr {$predicted / 10.0}]
    set high [expr {$predicted * 10.0}]
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error [format "ac: %s covers %.4g to %.4g Hz, not %.4g to %.4g Hz around the predicted f0" \
            $name [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
    set inside [llength [lmap frequency $frequencies {
        if {$frequency < $low || $frequency > $high} continue
        set frequency
    }]]
    set needed [expr {int(ceil($density * log10($high / $low)))}]
    if {$inside < $needed} {
        error [format "ac: %s has %d points from %.4g to %.4g Hz, fewer than %d" $name $inside $low $high $needed]
    }

    # sense of both outputs well below f0
    set app_re [lindex [dict get $table app_re] 0]
    set apn_re [lindex [dict get $table apn_re] 0]
    if {$app_re >= 0} {
        error "ac: $name: AP+ starts with real part $app_re, not negative, so AP+ and AP- are swapped or AP+ is inverted"
    }
    if {$apn_re <= 0} {
        error "ac: $name: AP- starts with real part $apn_re, not positive, so AP+ and AP- are swapped or AP- is inverted"
    }

    foreach output {app apn} floor {0 -180} {
        set phases [::wigwag::measure::unwrap [dict get $table ${output}_re] [dict get $table ${output}_im]]
        dict set table ${output}_deg [branch $phases $floor]
    }
    return $table
}

# Frequency where the AP+ phase first crosses +90 degrees
proc ::wigwag::ac::measured_f0 {table name} {
    if {[catch {::wigwag::measure::crossing [dict get $table frequency] [dict get $table app_deg] 90} frequency]} {
        error "ac: $name: the AP+ phase never crosses 90 deg"
    }
    return $frequency
}

# Figure lines of one corner
proc ::wigwag::ac::report {folder prediction corner} {
    variable nominal
    set predicted [::wigwag::prediction::corner $prediction $corner]

    # measured f0 of every code; each code's gain about its own f0, signed
    set measured {}
    set own {}
    set hf {}
    for {set code 0} {$code < 16} {incr code} {
        set path [file join $folder ac_$code.txt]
        set table [response $path [dict get $predicted $code]]
        set f0 [measured_f0 $table [file tail $path]]
        lappend measured $f0
        if {$code == $nominal} {
            set centre $table
        }
        foreach output {app apn} {
            set gains [::wigwag::measure::gain_db [dict get $table ${output}_re] [dict get $table ${output}_im]]
            if {[catch {::wigwag::measure::band_split [dict get $table frequency] $gains $f0} split]} {
                error "ac: ac_$code.txt: the band about its own f0 of [format %.4g $f0] Hz is not wholly inside the sweep"
            }
            dict set own $output $code [dict get $split deviation]
            if {$code in $::wigwag::hf::codes} {
                dict set hf $output $code [lindex [::wigwag::hf::band_peak ac ac_$code.txt \
                    [dict get $table frequency] $gains] 1]
            }
        }
    }

    # tuning
    set step_min {}
    foreach lower [lrange $measured 0 end-1] upper [lrange $measured 1 end] {
        set step [expr {$upper / $lower}]
        if {$step_min eq "" || $step < $step_min} {
            set step_min $step
        }
    }
    set error_max 0.0
    foreach code [lsort -integer [dict keys $predicted]] frequency $measured {
        set error [expr {100.0 * abs([dict get $predicted $code] - $frequency) / $frequency}]
        set error_max [expr {max($error_max, $error)}]
    }

    # nominal code around its predicted f0
    set f0 [dict get $predicted $nominal]
    set frequencies [dict get $centre frequency]
    foreach output {app apn} {
        set gains [::wigwag::measure::gain_db [dict get $centre ${output}_re] [dict get $centre ${output}_im]]
        # The rows bound the deviation's size alone, and signoff refuses a
        # figure that meets a lone max only by being negative.
        set gain($output) [expr {abs([dict get [::wigwag::measure::band_split $frequencies $gains $f0] deviation])}]
        set phase($output) [::wigwag::measure::at $frequencies [dict get $centre ${output}_deg] $f0]
    }
    set magnitudes [lmap re [dict get $centre vin_re] im [dict get $centre vin_im] {expr {hypot($re, $im)}}]
    set rx1 [::wigwag::measure::at $frequencies $magnitudes [expr {$f0 / 10.0}]]

    set lines {}
    foreach code [lsort -integer [dict keys $predicted]] frequency $measured {
        lappend lines [format "f0_hz_%d = %.1f" $code $frequency]
    }
    lappend lines \
        [format "f0_nominal_hz = %.1f" [lindex $measured $nominal]] \
        [format "f0_ratio = %.4f" [expr {[lindex $measured end] / [lindex $measured 0]}]] \
        [format "f0_step_min = %.4f" $step_min] \
        [format "f0_error_max_pct = %.3f" $error_max] \
        [format "gain_app_dev_db = %.4f" $gain(app)] \
        [format "gain_apn_dev_db = %.4f" $gain(apn)] \
        [format "phase_app_deg = %.3f" $phase(app)] \
        [format "phase_apn_deg = %.3f" $phase(apn)] \
        [format "rx1_ohm = %.2f" $rx1]

    # every code about its own f0; the row bounds the size of the largest
    set pairs {}
    foreach output {app apn} {
        dict for {code deviation} [dict get $own $output] {
            lappend lines [format "gain_%s_dev_db_%d = %.4f" $output $code $deviation]
            lappend pairs [list $output $code] $deviation
        }
    }
    lassign [::wigwag::measure::largest $pairs ac] where deviation
    lappend lines [format "gain_codes_db = %.4f" [expr {abs($deviation)}]] \
        [format "gain_codes_signed_db = %.4f" $deviation] \
        [format "gain_codes_code = %d" [lindex $where 1]] \
        [format "gain_codes_apn = %d" [expr {[lindex $where 0] eq "apn"}]]

    # response above the band
    set pairs {}
    foreach output {app apn} {
        dict for {code peak} [dict get $hf $output] {
            lappend lines [format "hf_%s_db_%d = %.4f" $output $code $peak]
            lappend pairs [list $output $code] $peak
        }
    }
    lappend lines [format "hf_peak_db = %.4f" [lindex [::wigwag::measure::greatest $pairs ac] 1]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post ac $argv ::wigwag::ac::report -prediction
}
