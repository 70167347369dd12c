package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::powerup

set cases [file join $root tests cases powerup]

proc figures {name} {
    global cases
    set result [dict create]
    foreach line [::wigwag::powerup::report [file join $cases $name]] {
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
    set status [catch {exec tclsh [file join $root wigwag powerup.tcl] $folder > $output 2> $errors}]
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

# Hand calculation: after power-up iin ends furthest from vcm, 41.3 mV
# below it at code 8, and after the release node cap, 37.1 mV below at
# code 0; the greatest signed offsets, 36.6 and 20.6 mV, would be a sign
# error. The largest supply of the power-up runs is 99 uA at code 15.
test known {a small file reads as its hand calculation} {
    figures known
} {powerup_offset_mv 41.3000 release_offset_mv 37.1000 powerup_idd_ua 99.0000}

test just-past {100.1 mV reads above the 100 mV bound and 99.9 mV below it, in either kind of run} {
    list [figures past] [figures under]
} {{powerup_offset_mv 100.1000 release_offset_mv 99.9000 powerup_idd_ua 99.0000} {powerup_offset_mv 99.9000 release_offset_mv 100.1000 powerup_idd_ua 99.0000}}

test run-order {a latched run counts whether it comes first or last} {
    list [figures first] [figures last]
} {{powerup_offset_mv 883.0000 release_offset_mv 37.1000 powerup_idd_ua 250.4000} {powerup_offset_mv 883.0000 release_offset_mv 37.1000 powerup_idd_ua 250.4000}}

test node-order {cap and iin count alike, whichever is worse} {
    list [figures cap_worse] [figures iin_worse]
} {{powerup_offset_mv 41.3000 release_offset_mv 64.4000 powerup_idd_ua 99.0000} {powerup_offset_mv 41.3000 release_offset_mv 64.4000 powerup_idd_ua 99.0000}}

test supply-kind {the supply figure reads the power-up runs alone, whichever code is largest} {
    figures supply_first
} {powerup_offset_mv 41.3000 release_offset_mv 37.1000 powerup_idd_ua 243.1000}

test post-whole {the post script prints the three figures and exits 0} {
    post [file join $cases known]
} {0 {powerup_offset_mv = 41.3000
release_offset_mv = 37.1000
powerup_idd_ua = 99.0000} {}}

test post-missing {a folder without powerup.txt fails with one line} -body {
    post [makeDirectory empty]
} -match glob -result {1 {} {{powerup: no data file */empty/powerup.txt}}}

test post-garbled {a garbled number fails with one line} -body {
    post [file join $cases garbled]
} -match glob -result {1 {} {{powerup: *powerup.txt line 4: '0.02x98' is not a number}}}

test post-short {a file short of the last run fails with one line} -body {
    post [file join $cases short]
} -result {1 {} {{powerup: powerup.txt has no release run of code 15}}}

test post-empty {a file with its header alone fails with one line} -body {
    post [file join $cases header_only]
} -match glob -result {1 {} {{powerup: *powerup.txt holds no data}}}

test twice {a run written twice fails} -body {
    figures twice
} -returnCodes error -result {powerup: powerup.txt holds the power-up code 8 run twice}

test unpowered {a power-up run that starts with vdd up fails} -body {
    figures unpowered
} -returnCodes error -result {powerup: the power-up code 8 run starts vdd at 1.8 V, not at zero}

test unheld {a release run whose iin did not start at vss fails} -body {
    figures unheld
} -returnCodes error -result {powerup: the release code 8 run starts iin at 0.95 V, not at zero}

test other-code {a run of a code the bench does not step fails} -body {
    figures other_code
} -returnCodes error -result {powerup: powerup.txt has a run 0 of code 4, not run 0 or 1 of codes 0 8 15}

cleanupTests
