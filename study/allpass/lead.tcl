# Lead sizes of the allpass core at every crossing: tclsh study/allpass/lead.tcl [variant ...]
#
# Each variant is design/sizes.tcl with some entries replaced, built in a copy
# of the tree under build/study/lead/VARIANT and run there by signoff sim with
# the ac bench at every corner of study/allpass/crossings.toml, on the
# extracted core. A variant that names benches also runs those of
# signoff/phaser.toml at the lock corners, and their rows are kept too, under
# the corner name with lock: before it. The figures go to
# study/allpass/lead.tsv, a line per variant, corner and figure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::measure
source [file join $here lead_variants.tcl]

namespace eval ::lead {
    variable config study/allpass/crossings.toml
    variable prediction build/study/crossings/prediction.csv
    variable lock {tt tt ss slow_cold ff fast_hot}
}

# Prediction of every crossing: that of the lock corner of its process
proc ::lead::stand_in {source target corners} {
    variable lock
    set channel [open $source]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lsearch -inline -regexp $lines {^corner,}]
    if {$header eq ""} {
        error "$source has no header row"
    }
    set result [list "# stand-in written by study/allpass/lead.tcl from $source" $header]
    dict for {name corner} $corners {
        set process [dict get $corner process]
        if {![dict exists $lock $process]} {
            error "no lock corner of process $process for $name"
        }
        set from [dict get $lock $process]
        set rows [lsearch -all -inline -glob $lines "$from,*"]
        if {[llength $rows] != 16} {
            error "$source has [llength $rows] rows for $from, not 16"
        }
        foreach row $rows {
            lappend result "$name[string range $row [string length $from] end]"
        }
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel [join $result \n]
    close $channel
}

# The figures kept for one corner: code 8 about its own f0 and about the
# prediction, the least and greatest deviation over codes and outputs, and
# the response up to 1 GHz
proc ::lead::summary {figures} {
    foreach name {gain_app_dev_db_8 gain_apn_dev_db_8 gain_app_dev_db f0_nominal_hz f0_ratio f0_step_min
            hf_app_db_0 hf_app_db_8 hf_app_db_15 hf_apn_db_0 hf_apn_db_8 hf_apn_db_15} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        dict set result $name [dict get $figures $name]
    }
    set deviations {}
    foreach output {app apn} {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $figures gain_${output}_dev_db_$code]} {
                error "no figure gain_${output}_dev_db_$code"
            }
            lappend deviations [dict get $figures gain_${output}_dev_db_$code]
        }
    }
    dict set result codes_least_db [tcl::mathfunc::min {*}$deviations]
    dict set result codes_greatest_db [tcl::mathfunc::max {*}$deviations]
    return $result
}

proc ::lead::run {root name} {
    variable config
    variable prediction
    set folder [file join $root build study lead $name]
    set log [::variant::build $root $folder [dict get $::lead::variants $name edits] \
        "variant $name of study/allpass/lead.tcl"]
    set corners [::wigwag::corners::read [file join $root $config]]
    stand_in [file join $folder design prediction.csv] [file join $folder $prediction] $corners

    file mkdir [file join $folder study allpass]
    file copy -force [file join $root $config] [file join $folder $config]
    catch {exec sh -c {cd "$1" && signoff sim "$2" ac} sh $folder $config >>& $log}
    # A corner whose post script failed keeps its message as an error row
    set rows {}
    foreach corner [dict keys $corners] {
        set path [file join $folder build signoff crossings.sim.ac spec ac $corner post.log]
        if {[catch {summary [::wigwag::measure::read_figures $path $path]} result]} {
            regsub -all {\s+} [string map [list $root/ {}] $result] { } result
            lappend rows [list $corner error $result]
            continue
        }
        dict for {figure value} $result {
            lappend rows [list $corner $figure $value]
        }
    }

    # rows of the lock corners
    set benches [dict get $::lead::variants $name benches]
    if {[llength $benches] > 0} {
        catch {exec sh -c {cd "$1" && shift && signoff sim signoff/phaser.toml "$@"} sh $folder {*}$benches >>& $log}
        set path [file join $folder build signoff phaser.sim.[join $benches +] spec values.csv]
        if {[catch {::variant::values $path} values]} {
            error "$name: $values (see $log)"
        }
        foreach row $values {
            lassign $row figure corner value
            lappend rows [list lock:$corner $figure $value]
        }
    }
    return $rows
}

# The rows of one variant, each error row also on stderr
proc ::lead::reported {root name} {
    set rows [run $root $name]
    foreach row $rows {
        if {[lindex $row 1] eq "error"} {
            puts stderr "lead: $name, [lindex $row 0]: [lindex $row 2]"
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::variant::run_table lead ::lead::variants $argv [list ::lead::reported $root] \
        [file join $here lead.tsv] "tclsh study/allpass/lead.tcl" {variant corner figure value}]
}
