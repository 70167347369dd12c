package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases yield]
source [file join $root study matching yield.tcl]
source [file join $root tests samples.tcl]

proc windows {} {
    ::matching::yield::windows [file join $::cases rows.toml]
}

proc unpack {case} {
    return [unpack_samples [file join $::cases $case.txt] [file join [temporaryDirectory] yield-$case]]
}

# Samples 2, 4 and 5 each lie just past one limit; sample 3 sits on all four
test known {just past each limit is out, on the limit is in} -body {
    ::matching::yield::count [unpack known] [windows]
} -result {samples 5 all 2 inside {gain_app_dev_db 4 gain_apn_dev_db 4 phase_app_deg 4 phase_apn_deg 4}}

test project-rows {the windows come from the project's rows} -body {
    ::matching::yield::windows [file join $root signoff phaser.toml]
} -result {gain_app_dev_db {-0.5 0.5} gain_apn_dev_db {-0.5 0.5} phase_app_deg {84 96} phase_apn_deg {-96 -84}}

test order {a failing sample before or after a passing one counts the same} -body {
    set known [unpack known]
    set counts {}
    foreach order {{1 2} {2 1}} {
        set path [file join [temporaryDirectory] yield-order-[join $order ""]]
        file delete -force $path
        foreach number {1 2} source $order {
            file mkdir [file join $path tt_sample_$number]
            file copy [file join $known tt_sample_$source post.log] [file join $path tt_sample_$number]
        }
        lappend counts [dict get [::matching::yield::count $path [windows]] all]
    }
    set counts
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] yield-*]
} -result {1 1}

test garbled {a line without '=' fails with its number} -body {
    ::matching::yield::count [unpack garbled] [windows]
} -returnCodes error -result {yield: tt_sample_2/post.log line 2: 'gain_app_dev_db 0.1' is not 'name = number'}

test not-number {nan fails} -body {
    ::matching::yield::count [unpack notnumber] [windows]
} -returnCodes error -result {yield: tt_sample_1/post.log line 2: 'gain_app_dev_db = nan' is not 'name = number'}

test short {a sample without one figure fails} -body {
    ::matching::yield::count [unpack short] [windows]
} -returnCodes error -result {yield: tt_sample_1/post.log has no phase_apn_deg}

test no-log {a sample without post.log fails} -body {
    ::matching::yield::count [unpack nolog] [windows]
} -returnCodes error -result {yield: tt_sample_1 has no post.log}

test no-samples {a folder without samples fails} -body {
    set folder [file join [temporaryDirectory] yield-empty]
    file delete -force $folder
    file mkdir $folder
    ::matching::yield::count $folder [windows]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {yield: */yield-empty holds 0 samples (tt_sample_N), fewer than 1}

test no-folder {a folder that does not exist fails} -body {
    ::matching::yield::count [file join $cases absent] [windows]
} -returnCodes error -match glob -result {yield: no sample folder */absent}

test no-row {a configuration without one of the rows fails} -body {
    ::matching::yield::windows [file join $cases norow.toml]
} -returnCodes error -result {yield: norow.toml has no row mc_phase_apn with min and max}

test garbled-config {a configuration that is not TOML fails} -body {
    ::matching::yield::windows [file join $cases garbled.toml]
} -returnCodes error -match glob -result {yield: *}

test missing-config {a missing configuration fails} -body {
    ::matching::yield::windows [file join $cases absent.toml]
} -returnCodes error -match glob -result {yield: cannot read */absent.toml}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] yield-*]
cleanupTests
