package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
set limits [file join $root signoff phaser.limits.toml]

test read-lock {the locked corners come back with their process and passives} {
    set corners [wigwag::corners::read $limits]
    list [dict keys $corners] [dict get $corners slow_cold process] [dict get $corners slow_cold res] \
        [dict get $corners fast_hot cap] [dict get $corners tt res] [dict get $corners tt params vcm]
} {{tt slow_cold fast_hot} ss high low nom 0.95}

test header-passives {slow_cold swaps in the high resistor and capacitor files} {
    set header [wigwag::corners::header [dict get [wigwag::corners::read $limits] slow_cold]]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {parameters_res_high\.spice} $header] \
        [regexp {parameters_cap_high\.spice} $header] [regexp {res_high__cap_high\.spice} $header] \
        [regexp {res_nom|cap_nom|res_typical} $header]
} {1 1 1 1 0}

test header-fast {fast_hot takes the low passives and 125 C} {
    set header [wigwag::corners::header [dict get [wigwag::corners::read $limits] fast_hot]]
    list [regexp {parameters_fet_ff\.spice} $header] [regexp {res_low__cap_low\.spice} $header] [regexp -line {^\.temp 125$} $header]
} {1 1 1}

test header-typical {tt keeps the kit's typical passives} {
    set header [wigwag::corners::header [dict get [wigwag::corners::read $limits] tt]]
    list [regexp {res_typical__cap_typical\.spice} $header] [regexp -line {^\.param vdd=1.8$} $header]
} {1 1}

test header-mismatch {a seed takes the mismatch section and sets the seed} {
    set header [wigwag::corners::header [dict get [wigwag::corners::read $limits] slow_cold] 7]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $header] [regexp -line {^\.option seed=7$} $header] \
        [regexp {parameters_fet_ss\.spice} $header] [regexp {res_high__cap_high\.spice} $header]
} {1 1 1 1}

test header-no-seed {without a seed the mismatch switch stays off} {
    set header [wigwag::corners::header [dict get [wigwag::corners::read $limits] tt]]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $header] [regexp {seed} $header]
} {1 0}

test header-bad-seed {a seed that is not a whole number from 1 fails} -body {
    wigwag::corners::header [dict get [wigwag::corners::read $limits] tt] 0
} -returnCodes error -match glob -result {*seed '0'*}

test read-missing {a missing limits file fails} -body {
    wigwag::corners::read [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a limits file that is not TOML fails with one line} -body {
    wigwag::corners::read [makeFile "\[\[corner\]\nname = " garbled.toml]
} -returnCodes error -match glob -result {corners: *}

test read-no-corner {a limits file without corners fails} -body {
    wigwag::corners::read [makeFile "kind = \"analog\"\n" empty.toml]
} -returnCodes error -match glob -result {*no corner*}

test header-unknown-process {a process the kit has no section for fails} -body {
    wigwag::corners::header {process nokit vdd 1.8 temp 27 res nom cap nom params {}}
} -returnCodes error -match glob -result {*unknown process 'nokit'*}

test header-half-passive {res set without cap fails} -body {
    wigwag::corners::header {process ss vdd 1.8 temp 27 res high cap nom params {}}
} -returnCodes error -match glob -result {*both*}

test header-no-kit {a missing PDK fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    catch {wigwag::corners::header {process tt vdd 1.8 temp 27 res nom cap nom params {}}} message
    set env(PDK_ROOT) $saved
    set message
} -match glob -result {*not found*}

cleanupTests
