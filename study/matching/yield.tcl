# Yield of an mc run against the windows of the mismatch rows
# tclsh study/matching/yield.tcl SAMPLE_FOLDER [CONFIG]

source [file join [file dirname [file normalize [info script]]] samples.tcl]

namespace eval ::matching::yield {
    variable rows {
        mc_gain_app gain_app_dev_db mc_gain_apn gain_apn_dev_db
        mc_phase_app phase_app_deg mc_phase_apn phase_apn_deg
    }
}

# Windows of the mismatch rows, as a dict from post script figure to {min max}
proc ::matching::yield::windows {config} {
    variable rows
    if {![file readable $config]} {
        error "yield: cannot read $config"
    }
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    data = tomllib.load(handle)
for row in data.get("spec", []):
    if "min" in row and "max" in row:
        print(row["name"], row["min"], row["max"])
}
    if {[catch {exec python3 -c $script $config} text]} {
        error "yield: [lindex [split $text \n] end]"
    }
    set found [dict create]
    foreach line [split $text \n] {
        lassign $line name low high
        dict set found $name [list $low $high]
    }
    set result [dict create]
    foreach {row figure} $rows {
        if {![dict exists $found $row]} {
            error "yield: [file tail $config] has no row $row with min and max"
        }
        dict set result $figure [dict get $found $row]
    }
    return $result
}

# Samples inside every window, each window alone, and the sample count
proc ::matching::yield::count {folder windows} {
    if {[catch {::matching::read_samples $folder [dict keys $windows] 1} samples]} {
        error "yield: $samples"
    }
    set inside [dict map {figure window} $windows {set window 0}]
    set all 0
    foreach values $samples {
        set good 1
        dict for {figure window} $windows {
            lassign $window low high
            set value [dict get $values $figure]
            if {$value >= $low && $value <= $high} {
                dict incr inside $figure
            } else {
                set good 0
            }
        }
        incr all $good
    }
    return [dict create samples [llength $samples] all $all inside $inside]
}

proc ::matching::yield::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh study/matching/yield.tcl SAMPLE_FOLDER \[CONFIG\]"
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    lassign $arguments folder config
    if {$config eq ""} {
        set config [file join $root signoff phaser.toml]
    }
    set result [count $folder [windows $config]]
    dict with result {
        puts "samples = $samples"
        puts "inside_all = $all"
        dict for {figure number} $inside {
            puts "inside_$figure = $number"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::matching::yield::main $argv} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
