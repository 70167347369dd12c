# Lock-corner rows of allpass core variants: tclsh study/allpass/hf.tcl [--collect] [variant ...]
#
# Each variant is design/sizes.tcl with some entries replaced, built in a copy
# of the tree under build/study/hf/VARIANT and run there by signoff sim with
# the benches named below. The rows go to study/allpass/hf.tsv, a line per
# variant, corner and figure. With --collect the rows are read again from
# the variants' last runs, without building or running anything.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
source [file join $here hf_variants.tcl]

namespace eval ::hf {
    variable benches {ac loop thd step}
    variable corners {tt slow_cold fast_hot}
    # ac figures kept besides the rows
    variable figures {hf_app_db_0 hf_app_db_8 hf_app_db_15 hf_apn_db_0 hf_apn_db_8 hf_apn_db_15
        gain_codes_signed_db gain_codes_code}
}

proc ::hf::run {root name} {
    variable benches
    variable variants
    ::variant::simulate $root [file join $root build study hf $name] [dict get $variants $name edits] \
        "variant $name of study/allpass/hf.tcl" $benches
    return [rows $root $name]
}

proc ::hf::rows {root name} {
    variable benches
    variable corners
    variable figures
    set folder [file join $root build study hf $name]
    set log [file join $folder study.log]
    set path [file join [::variant::spec $folder $benches] values.csv]
    if {[catch {::variant::values $path} values]} {
        error "$name: $values (see $log)"
    }
    set spec [file dirname $path]
    foreach corner $corners {
        set post [file join $spec ac $corner post.log]
        set read [::wigwag::measure::read_figures $post $post $figures]
        foreach figure $figures {
            lappend values [list ac.$figure $corner [dict get $read $figure]]
        }
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action run
    if {[lindex $argv 0] eq "--collect"} {
        set action rows
        set argv [lrange $argv 1 end]
    }
    exit [::variant::run_table hf ::hf::variants $argv [list ::hf::$action $root] \
        [file join $here hf.tsv] "tclsh study/allpass/hf.tcl" {variant figure corner value}]
}
