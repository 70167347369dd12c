package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::recover

set cases [file join $root tests cases recover]

# Figures of a case folder, as a dict
proc figures {name} {
    global cases
    set result [dict create]
    foreach line [::wigwag::recover::report [file join $cases $name]] {
        regexp {^(\S+) = (\S+)$} $line -> figure value
        dict set result $figure $value
    }
    return $result
}

# The post script as signoff runs it: exit code, output and the lines of
# its error output
proc post {folder} {
    global root
    set output [file join [temporaryDirectory] post.out]
    set errors [file join [temporaryDirectory] post.err]
    set status [catch {exec tclsh [file join $root wigwag recover.tcl] $folder > $output 2> $errors}]
    set result [list $status]
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend result [string trim [read $channel]]
        close $channel
        file delete $path
    }
    lset result 2 [split [lindex $result 2] \n]
    return $result
}

test tt {the runs of the bench at tt read as the deck echoed them} {
    figures tt
} {core_cap_offset_mv 4.1773 core_iin_offset_mv 4.2498}

test just-past {100.1 mV reads above the 100 mV bound and 99.9 mV below it, for cap and for iin} {
    list [figures past] [figures under]
} {{core_cap_offset_mv 100.1000 core_iin_offset_mv 99.9000} {core_cap_offset_mv 99.9000 core_iin_offset_mv 100.1000}}

test run-order {the worst run counts whether it comes first or last} {
    list [figures first] [figures last]
} {{core_cap_offset_mv 52.3000 core_iin_offset_mv 31.1000} {core_cap_offset_mv 31.1000 core_iin_offset_mv 52.3000}}

test node-order {cap and iin each take their own worst run, whichever node is worse} {
    list [figures cap_worse] [figures iin_worse]
} {{core_cap_offset_mv 64.4000 core_iin_offset_mv 18.7000} {core_cap_offset_mv 18.7000 core_iin_offset_mv 64.4000}}

# Hand calculation: cap is furthest from vcm at code 0 from vdd (37.1 mV below) and
# iin at code 8 from vss (21.3 mV below); the greatest signed offsets, 36.6
# and 20.6 mV, would be a sign error.
test known {a small file reads as its hand calculation} {
    figures known
} {core_cap_offset_mv 37.1000 core_iin_offset_mv 21.3000}

test second-reading {the figures match a reading of the file's columns by position} {
    set channel [open [file join $cases known recover.txt]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set expected {}
    foreach column {4 5} {
        set sizes [lmap row $rows {expr {abs([lindex $row $column])}}]
        lappend expected [expr {1000 * [lindex [lsort -real -decreasing $sizes] 0]}]
    }
    set result [figures known]
    list [expr {abs([dict get $result core_cap_offset_mv] - [lindex $expected 0]) < 1e-3}] \
        [expr {abs([dict get $result core_iin_offset_mv] - [lindex $expected 1]) < 1e-3}]
} {1 1}

test post-whole {the post script prints both figures and exits 0} {
    post [file join $cases tt]
} {0 {core_cap_offset_mv = 4.1773
core_iin_offset_mv = 4.2498} {}}

test post-missing {a folder without recover.txt fails with one line} -body {
    post [makeDirectory empty]
} -match glob -result {1 {} {{recover: no data file */empty/recover.txt}}}

test post-garbled {a garbled number fails with one line} -body {
    post [file join $cases garbled]
} -match glob -result {1 {} {{recover: *recover.txt line 4: '0.004004x62' is not a number}}}

test post-short {a file short of the last run fails with one line} -body {
    post [file join $cases short]
} -result {1 {} {{recover: recover.txt has no run of code 15 from vdd}}}

test post-empty {a file with its header alone fails with one line} -body {
    post [file join $cases header_only]
} -match glob -result {1 {} {{recover: *recover.txt holds no data}}}

test twice {a run written twice fails} -body {
    figures twice
} -returnCodes error -result {recover: recover.txt holds code 8 from vdd twice}

test unheld {a run whose node cap did not start at its rail fails} -body {
    figures unheld
} -returnCodes error -result {recover: code 8 from vdd starts node cap at 0.95 V, not at its rail of 1.8 V}

test other-code {a run of a code the bench does not step fails} -body {
    figures other_code
} -returnCodes error -result {recover: recover.txt has a run of code 4 with high 0, not one of codes 0 8 15 with high 0 or 1}

cleanupTests
