# Power-up rows and node cap's restoring current of allpass core variants: tclsh study/allpass/latch.tcl [--collect] [variant ...]
#
# Each variant is design/sizes.tcl with some entries replaced, built in a copy
# of the tree under build/study/latch/VARIANT and run there by signoff sim.
# With node cap held by a DC sweep at every mismatch sample of the powerup
# bench, code 8, the script reads the current that the core drives into cap
# below vcm; a sample with a negative current has a second rest point there.
# The rows go to study/allpass/latch.tsv. With --collect the rows are read
# again from the variants' last runs.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::decks
package require wigwag::measure
package require fileutil

namespace eval ::latch {
    variable benches {ac loop thd step recover powerup mc}
    variable corners {tt slow_cold fast_hot}
    variable code 8
    variable jobs 8
    # node cap is swept from vcm down to the last point; currents count
    # from below depth under vcm, where the loop no longer acts linearly
    variable sweep {0.025 0.05}
    variable depth 0.15
    variable variants [dict create]
}

proc ::latch::variant {name text edits} {
    ::variant::define ::latch::variants $name $text $edits
}

namespace eval ::latch {
    set before {{cccii2 groups nmirror} {2 0.5 1} {cccii2 groups ncascode} {4 0.35 1}}
    variant before "CCCII2's n mirror at 2/0.5 um units with 4/0.35 um cascodes, the sizes before the repair" $before
    variant cascodes "CCCII2's n cascodes at 2/0.35 um, its n mirror units at 2/0.5 um" \
        {{cccii2 groups nmirror} {2 0.5 1}}
    variant units "CCCII2's n mirror units at 1.5/0.75 um, its n cascodes at 4/0.35 um" \
        {{cccii2 groups ncascode} {4 0.35 1}}
    variant drawn "the committed sizes: CCCII2's n mirror units at 1.5/0.75 um, its n cascodes at 2/0.35 um" {}
    variant units-1.2 "CCCII2's n mirror units at 1.2/0.6 um, its n cascodes at 2/0.35 um" \
        {{cccii2 groups nmirror} {1.2 0.6 1}}
    variant p-cascodes "as before, with CCCII1's p cascodes at 8/0.35 um" \
        [list {*}$before {cccii1 groups pcascode} {8 0.35 1}]
    variant p-short "as before, with CCCII1's p cascodes at 4/0.2 um and CCCII2's follower at 3 units" \
        [list {*}$before {cccii1 groups pcascode} {4 0.2 1} {cccii2 units follower} 3]
}

proc ::latch::folder {root name} {
    return [file join $root build study latch $name]
}

proc ::latch::spec {root name} {
    variable benches
    return [::variant::spec [folder $root $name] $benches]
}

proc ::latch::run {root name} {
    variable benches
    variable variants
    ::variant::simulate $root [folder $root $name] [dict get $variants $name edits] \
        "variant $name of study/allpass/latch.tcl" $benches
    sweeps $root $name
    return [rows $root $name]
}

# The deck of one sample: signoff's header of that sample's powerup run,
# the extracted core with cap as a port, the DAC stand-in at code and a DC
# sweep of cap down from vcm
proc ::latch::deck {sample code} {
    variable sweep
    lassign $sweep step last
    set lines [split [::fileutil::cat [file join $sample run.sp]] \n]
    set include [lsearch -exact $lines ".include cells.spice"]
    if {$include < 0} {
        error "latch: [file join $sample run.sp] has no '.include cells.spice'"
    }
    set header [lrange $lines 0 [expr {$include - 1}]]
    return [join [concat $header [list \
        ".include held.spice" \
        "Xdut vdd 0 vcm iin app apn ib1 ib2 cap allpass" \
        ".param io1=2e-6 a=2 iu=1.12497e-7 code=$code" \
        "vdd vdd 0 {vdd}" "vcm vcm 0 {vcm}" \
        "iib1 vdd ib1 {io1}" "iib2 vdd ib2 {(a + code) * iu}" \
        "vapp app vcm 0" "vapn apn vcm 0" "rin iin vcm 10meg" \
        "vhold cap 0 {vcm}" ".nodeset v(iin)={vcm}" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "dc vhold \$&vcm_level $last -$step" \
        "let push = i(vhold)" "wrdata held.txt push" ".endc" ".end"]] \n]
}

# The extracted core of a sample with node cap brought out as a port
proc ::latch::held {sample} {
    set text [::fileutil::cat [file join $sample cells.spice]]
    if {![regsub -line {^(\.subckt allpass vdd vss vcm iin app apn ib1 ib2)\s*$} $text {\1 cap} text]} {
        error "latch: [file join $sample cells.spice] has no allpass subcircuit with the bench's ports"
    }
    return $text
}

proc ::latch::samples {root name} {
    set spec [spec $root $name]
    set found [glob -nocomplain -directory [file join $spec powerup] -type d *_sample_*]
    if {[llength $found] == 0} {
        error "$name: no powerup samples in $spec"
    }
    return [lsort -dictionary $found]
}

proc ::latch::sweeps {root name} {
    variable code
    variable jobs
    set folders {}
    foreach sample [samples $root $name] {
        set folder [file join [folder $root $name] held [file tail $sample]]
        set deck [deck $sample $code]
        # the vcm level is a deck parameter, read here for the sweep's start
        if {![regexp -line {^\.param vcm=(\S+)$} $deck -> vcm]} {
            error "latch: $sample/run.sp sets no vcm"
        }
        ::wigwag::decks::write $folder [string map [list {$&vcm_level} $vcm] $deck]
        set channel [open [file join $folder held.spice] w]
        puts $channel [held $sample]
        close $channel
        lappend folders $folder
    }
    ::wigwag::decks::run $folders $jobs
}

# Least current into cap in uA, from depth below vcm downwards
proc ::latch::least {path vcm} {
    variable depth
    set table [::wigwag::measure::read_columns latch $path {v-sweep push}]
    set currents {}
    foreach level [dict get $table v-sweep] push [dict get $table push] {
        if {$level <= $vcm - $depth + 1e-9} {
            lappend currents $level [expr {1e6 * $push}]
        }
    }
    if {[llength $currents] == 0} {
        error [format "latch: %s holds no point below %.3g V" $path [expr {$vcm - $depth}]]
    }
    return [lindex [::wigwag::measure::least $currents latch] 1]
}

proc ::latch::rows {root name} {
    variable corners
    set spec [spec $root $name]
    set log [file join [folder $root $name] study.log]
    if {[catch {::variant::reduced [file join $spec values.csv] [::variant::limits $root]} rows]} {
        error "$name: $rows (see $log)"
    }

    # restoring current of every sample
    set held [dict create]
    foreach sample [samples $root $name] {
        regexp {^(\S+)_sample_\d+$} [file tail $sample] -> corner
        regexp -line {^\.param vcm=(\S+)$} [::fileutil::cat [file join $sample run.sp]] -> vcm
        set path [file join [folder $root $name] held [file tail $sample] held.txt]
        dict lappend held $corner [least $path $vcm]
    }
    foreach corner $corners {
        if {![dict exists $held $corner]} {
            error "$name: no restoring current at $corner"
        }
        set currents [dict get $held $corner]
        lappend rows [list restoring_least_ua $corner [format %.2f [tcl::mathfunc::min {*}$currents]]]
        lappend rows [list restoring_negative $corner [llength [lmap value $currents {expr {$value < 0 ? 1 : [continue]}}]]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action run
    if {[lindex $argv 0] eq "--collect"} {
        set action rows
        set argv [lrange $argv 1 end]
    }
    exit [::variant::run_table latch ::latch::variants $argv [list ::latch::$action $root] \
        [file join $here latch.tsv] "tclsh study/allpass/latch.tcl" {variant figure corner value}]
}
