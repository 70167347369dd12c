# Types out one attempt record on the gain over every code per variant of
# study/allpass/lead.tsv: tclsh study/allpass/attempts.tcl VARIANT ...

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::sizes
source [file join $here lead_variants.tcl]
source [file join $here report.tcl]

namespace eval ::lead::attempts {
    # what each attempt broke among the rows met by the committed sizes
    variable broke {
        q8 "The gain deviation at code 8 about its own f0 rises to 0.59, 0.66 and 0.63 dB at tt, slow_cold and fast_hot (gain_app and gain_apn, at most 0.5 dB), and thd_app reaches 2.06% at slow_cold against at most 2%."
        g2 "The loop latches: node cap stays 488 mV and 324 mV from vcm 20 us after release at tt and fast_hot (loop_recovery_cap, at most 100 mV), the thd bench and loop_hf_peak give no figure, and at fast_hot the ac bench finds AP+ inverted at code 8. The gain deviation at code 8 about its own f0 reaches 0.75 and 0.79 dB at tt and slow_cold."
        src2 "None at the lock corners. The crossing ss, 1.71 V, 125 C with R and C low leaves the window at +0.52 dB (+0.46 dB with the committed sizes)."
    }
    # the crossings that are the lock corners
    variable lock {tt tt slow_cold ss_cold_1v71_high fast_hot ff_hot_1v89_low}
}

# The lines of one record from the table read by ::lead::report::read_table
proc ::lead::attempts::record {table name} {
    variable broke
    variable lock
    if {![dict exists $::lead::variants $name] || ![dict exists $broke $name]} {
        error "attempts: no variant '$name' with a note of what it broke"
    }
    if {![dict exists $table $name crossings]} {
        error "attempts: the table holds no crossing rows of $name"
    }
    set crossings [dict get $table $name crossings]
    set lines [list "# Attempt $name: [dict get $::lead::variants $name text]" ""]
    lappend lines "Typed out by tclsh study/allpass/attempts.tcl from study/allpass/lead.tsv, which" \
        "tclsh study/allpass/lead.tcl $name wrote: the allpass core with these sizes and the" \
        "committed lead, built and simulated on its extraction (ac bench at every crossing of" \
        "study/allpass/crossings.toml; [join [dict get $::lead::variants $name benches] { and }] benches of signoff/phaser.toml at" \
        "tt, slow_cold and fast_hot)." ""
    lappend lines "Entries of design/sizes.tcl replaced:" ""
    foreach {path value} [dict get $::lead::variants $name edits] {
        lappend lines "- [join $path " "]: $value"
    }
    lappend lines "" "Rows met by the committed sizes that this attempt breaks: [dict get $broke $name]" ""
    lappend lines "Gain deviation about each code's own f0 (dB) at the crossings that are the lock corners;" \
        "gain_codes is the larger size of the least and greatest:" "" \
        "| corner | code 8, AP+ | code 8, AP- | least over codes | greatest over codes |" "|---|---|---|---|---|"
    set notes {}
    dict for {label corner} $lock {
        if {![dict exists $crossings $corner]} {
            lappend lines "| $label | not run | not run | not run | not run |"
            continue
        }
        set figures [dict get $crossings $corner]
        if {[dict exists $figures error]} {
            lappend lines "| $label | no figure | no figure | no figure | no figure |"
            lappend notes "At $label: [dict get $figures error]"
            continue
        }
        set cells [list $label]
        foreach figure {gain_app_dev_db_8 gain_apn_dev_db_8 codes_least_db codes_greatest_db} {
            if {![dict exists $figures $figure]} {
                error "attempts: $name at $corner has no $figure"
            }
            lappend cells [format %+.2f [dict get $figures $figure]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    if {[llength $notes] > 0} {
        lappend lines "" {*}$notes
    }
    if {[dict exists $table $name lock]} {
        lappend lines "" "Rows of the lock benches:" "" "| row | corner | value |" "|---|---|---|"
        dict for {corner figures} [dict get $table $name lock] {
            dict for {figure value} $figures {
                lappend lines "| $figure | $corner | $value |"
            }
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 0} {
        puts stderr "attempts: usage: tclsh study/allpass/attempts.tcl VARIANT ..."
        exit 1
    }
    if {[catch {
        set table [::lead::report::read_table [file join $here lead.tsv]]
        set records [lmap name $argv {::lead::attempts::record $table $name}]
    } message]} {
        puts stderr $message
        exit 1
    }
    file mkdir [file join $here attempts]
    foreach name $argv lines $records {
        set channel [open [file join $here attempts $name.md] w]
        puts $channel [join $lines \n]
        close $channel
    }
}
