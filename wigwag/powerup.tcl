# Power-up and input release of the allpass core, from the powerup bench's file powerup.txt
# tclsh wigwag/powerup.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::powerup 1.0

namespace eval ::wigwag::powerup {
    variable codes {0 8 15}
    variable kinds {power-up release}
    variable columns {run code start_v cap_offset_v iin_offset_v idd_a}

    # A power-up run starts with vdd at zero, and a release run with iin
    # held at vss through .ic, so either starts within microvolts of zero.
    variable slack 1e-3
}

# Every run as a dict keyed "KIND code K" holding cap_mv, iin_mv and idd_ua
proc ::wigwag::powerup::runs {path} {
    variable codes
    variable kinds
    variable columns
    variable slack
    set name [file tail $path]
    set table [::wigwag::measure::read_columns powerup $path $columns]

    set runs [dict create]
    foreach run [dict get $table run] code [dict get $table code] start [dict get $table start_v] \
            cap [dict get $table cap_offset_v] iin [dict get $table iin_offset_v] idd [dict get $table idd_a] {
        if {[lsearch -exact -real $codes $code] < 0 || ($run != 0 && $run != 1)} {
            error "powerup: $name has a run $run of code $code, not run 0 or 1 of codes $codes"
        }
        set kind [lindex $kinds [expr {int($run)}]]
        set key "$kind code [expr {int($code)}]"
        if {[dict exists $runs $key]} {
            error "powerup: $name holds the $key run twice"
        }
        if {abs($start) > $slack} {
            set what [expr {$run == 0 ? "vdd" : "iin"}]
            error [format "powerup: the %s run starts %s at %.4g V, not at zero" $key $what $start]
        }
        dict set runs $key [dict create cap_mv [expr {1000.0 * abs($cap)}] \
            iin_mv [expr {1000.0 * abs($iin)}] idd_ua [expr {1e6 * $idd}]]
    }

    foreach kind $kinds {
        foreach code $codes {
            if {![dict exists $runs "$kind code $code"]} {
                error "powerup: $name has no $kind run of code $code"
            }
        }
    }
    return $runs
}

# Figure lines: for each kind of run the furthest of cap and iin from vcm
# over the codes, and the largest supply at the end of the power-up runs
proc ::wigwag::powerup::report {folder} {
    variable kinds
    set runs [runs [file join $folder powerup.txt]]
    set lines {}
    foreach kind $kinds figure {powerup_offset_mv release_offset_mv} {
        set offsets {}
        dict for {key run} $runs {
            if {[string match "$kind *" $key]} {
                lappend offsets "$key cap" [dict get $run cap_mv] "$key iin" [dict get $run iin_mv]
            }
        }
        lassign [::wigwag::measure::greatest $offsets powerup] where offset
        lappend lines [format "%s = %.4f" $figure $offset]
    }
    set supplies {}
    dict for {key run} $runs {
        if {[string match "power-up *" $key]} {
            lappend supplies $key [dict get $run idd_ua]
        }
    }
    lappend lines [format "powerup_idd_ua = %.4f" [lindex [::wigwag::measure::greatest $supplies powerup] 1]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post powerup $argv ::wigwag::powerup::report
}
