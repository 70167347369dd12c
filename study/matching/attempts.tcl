# Types out one attempt record per core variant from study/matching/core.tsv
# tclsh study/matching/attempts.tcl VARIANT ...

set here [file dirname [file normalize [info script]]]
source [file join $here core_variants.tcl]

# what each attempt broke among the rows met by the committed sizes
set broke {
    m2x "loop_hf_peak rises to 2.55, 3.45 and 1.59 dB against at most 1 dB."
    p2f "loop_hf_peak rises to 1.44 and 1.92 dB at tt and slow_cold, and the core draws 100.3 uA at fast_hot against at most 100 uA."
    n2x "Node cap stays 215 mV from vcm 20 us after release at tt (loop_recovery_cap, at most 100 mV), loop_hf_peak reaches 1.15 dB at fast_hot and the core draws 100.4 uA."
    m4f "loop_hf_peak reaches 9.32 dB at slow_cold and the core draws 102.8 uA at fast_hot."
    loopl2 "At slow_cold f0_ratio falls to 2.84 against at least 5, f0_prediction reaches 131% and thd_app 17.5%; thd_app reaches 3.00% at tt and loop_hf_peak 1.08 dB at fast_hot."
    bias4 "f0_ratio falls to 4.90 at slow_cold against at least 5, f0_prediction reaches 44% there, and loop_hf_peak reaches 1.13 and 1.09 dB at tt and slow_cold."
    sinkw "The core draws 101.3 uA at fast_hot against at most 100 uA."
}

proc fail {message} {
    puts stderr "attempts: $message"
    exit 1
}

proc read_rows {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            fail "[file tail $path]: '$line' has [llength $fields] fields, not 4"
        }
        lappend rows $fields
    }
    return $rows
}

if {$argc == 0} {
    fail "usage: tclsh study/matching/attempts.tcl VARIANT ..."
}
set rows [read_rows [file join $here core.tsv]]
file mkdir [file join $here attempts]
foreach name $argv {
    if {![dict exists $::matching::variants $name] || ![dict exists $broke $name]} {
        fail "no variant '$name' with a note of what it broke"
    }
    set values [dict create]
    foreach row $rows {
        lassign $row variant figure where value
        if {$variant eq $name} {
            dict lappend values $figure [list $where $value]
        }
    }
    if {[dict size $values] == 0} {
        fail "core.tsv holds no figures of $name"
    }

    set lines [list "# Attempt $name: [dict get $::matching::variants $name text]" ""]
    lappend lines "Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which" \
        "tclsh study/matching/core.tcl $name wrote: the allpass core with these sizes, built and" \
        "simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop" \
        "benches at tt, slow_cold and fast_hot)." ""
    lappend lines "Entries of design/sizes.tcl replaced:" ""
    foreach {path value} [dict get $::matching::variants $name edits] {
        lappend lines "- [join $path " "]: $value"
    }
    lappend lines "" "Rows met by the committed sizes that this attempt breaks: [dict get $broke $name]" ""
    lappend lines "| row | where | value |" "|---|---|---|"
    dict for {figure list} $values {
        foreach item $list {
            lassign $item where value
            lappend lines "| $figure | $where | $value |"
        }
    }
    set channel [open [file join $here attempts $name.md] w]
    puts $channel [join $lines \n]
    close $channel
}
