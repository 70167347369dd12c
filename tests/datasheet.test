package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

# The configuration includes its limits by a path from the project's root.
cd $root
set cases [file join $root tests cases datasheet]
set spec [::datasheet::specification [file join $cases config.toml]]
set template [::datasheet::text [file join $cases pending.in]]
set pending [::datasheet::pending_entries $template]

proc figures {name} {
    global cases spec pending
    return [::datasheet::figures $spec [::wigwag::figures::values [file join $cases $name] datasheet] $pending]
}

proc row {name} {
    global spec
    foreach row [dict get $spec rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
}

# Where the worst figure of a row lies, in both files
proc worst_corners {name} {
    lmap file {worst_first.csv worst_last.csv} {
        lindex [::datasheet::worst [row $name] [dict get [figures $file] $name]] 0
    }
}

# Failures, each one line
test values-no-row {a row of the specification without a figure fails} -body {
    figures no_row.csv
} -returnCodes error -result {datasheet: values.csv has no figure for ratio}

test values-garbled {a garbled number fails with its line} -body {
    figures garbled.csv
} -returnCodes error -result {datasheet: garbled.csv line 9: phase at slow_cold is '88.4o6', not a number}

test values-no-corner {a row missing a corner fails} -body {
    figures no_corner.csv
} -returnCodes error -result {datasheet: values.csv has no single figure for gain at fast_hot}

test values-unit {a figure in another unit than its row fails} -body {
    ::datasheet::figures $spec [list {gain tt 0.1 deg}] $pending
} -returnCodes error -result {datasheet: values.csv gives gain in 'deg', the specification in 'dB'}

test values-unmeasured {a row that the pending list names may have no figure} {
    dict exists [figures values.csv] supply
} 0

test rows-measured-once {statistic and cell rows are measured once, corner rows and every-sample rows are not} {
    lmap name {gain design area spread settle} {dict get [row $name] once}
} {0 0 1 1 0}

# A row that every sample must meet keeps each corner's worst sample; a
# hand calculation from values.csv gives 38.2, 31.7 and 7.7 mV
test samples-worst {an every-sample row reads the worst sample of each corner} {
    dict get [figures values.csv] settle
} {tt 38.2 slow_cold 31.7 fast_hot 7.7}

test samples-order {the worst sample counts whether it comes first or last in its corner} {
    list [dict get [figures worst_first.csv] settle] [dict get [figures worst_last.csv] settle]
} {{tt 883.0 slow_cold 31.7 fast_hot 7.7} {tt 883.0 slow_cold 31.7 fast_hot 7.7}}

test samples-count {a corner short of the row's samples fails} -body {
    set values [lsearch -all -inline -not -glob [::wigwag::figures::values [file join $cases values.csv] datasheet] {settle {fast_hot sample 3}*}]
    ::datasheet::figures $spec $values $pending
} -returnCodes error -result {datasheet: values.csv has 2 samples of settle at fast_hot, not 3}

test samples-place {an every-sample row at a place that is no corner's sample fails} -body {
    set values [lmap line [::wigwag::figures::values [file join $cases values.csv] datasheet] {
        expr {[lrange $line 0 1] eq {settle {tt sample 2}} ? [lreplace $line 1 1 {tt, worst}] : $line}
    }]
    ::datasheet::figures $spec $values $pending
} -returnCodes error -result {datasheet: values.csv has settle at 'tt, worst', not at a corner's sample}

test samples-label {an every-sample row names its count of samples} {
    ::datasheet::label [row settle]
} {settle (mV), worst of 3 samples}

# Worst corner, whatever the order of the lines
test worst-max {a max row's worst is its greatest figure} {
    worst_corners gain
} {fast_hot fast_hot}

test worst-min {a min row's worst is its least figure} {
    worst_corners ratio
} {fast_hot fast_hot}

test worst-two-sided {a two-sided row's worst is the figure nearest either bound} {
    worst_corners phase
} {fast_hot fast_hot}

# 88.406 deg at slow_cold lies 4.406 above the 84 deg bound; 89.066 and 90.205
# lie further from both bounds
test margin-by-hand {the margin of a two-sided row is the hand figure} {
    lassign [::datasheet::worst [row phase] [dict get [figures values.csv] phase]] where value margin
    list $where [format %.3f $margin]
} {slow_cold 4.406}

test margin-pair {a row of two figures takes the worse, negative outside} {
    format %.4f [lindex [::datasheet::worst [row spread] [dict get [figures values.csv] spread]] 2]
} -3.8488

# Pending list from its template
test pending-filled {figures of the run and of a post log fill the template} {
    set content [::datasheet::fill $template $spec [figures values.csv] [file join $cases run]]
    list [dict get [::datasheet::pending_entries $content] phaser:spec:spread] \
        [dict get [::datasheet::pending_entries $content] wigwag:study:gain] [string match *##* $content]
} {{out of reach: -3.98 to +4.35 dB against +-0.5 dB} {gain 0.39 dB at slow_cold, worst 0.39, code 15, 0.37 dB} 0}

test pending-missing {a placeholder without a figure fails with its line} -body {
    ::datasheet::fill [::datasheet::text [file join $cases pending_missing.in]] $spec [figures values.csv] [file join $cases run]
} -returnCodes error -result {datasheet: pending template line 6: no figure for {gain:typical} (gain has no figure at typical)}

test pending-no-log {a post log figure of a corner without a run fails} -body {
    ::datasheet::fill "wigwag:x:y  code {ac.gain_codes_code:fast_hot} at fast_hot" $spec [figures values.csv] [file join $cases run]
} -returnCodes error -match glob -result {datasheet: pending template line 1: no figure for {ac.gain_codes_code:fast_hot} (no ac post log at fast_hot)}

# Status and the Results table
test status-rows {met, pending with out of reach, and pending without a figure} {
    set found [figures values.csv]
    lmap name {gain spread supply} {
        ::datasheet::status [row $name] [expr {[dict exists $found $name] ? [dict get $found $name] : {}}] $pending
    }
} {met {pending, out of reach} {pending, not measured}}

test status-unmet {a miss that the pending list does not name is unmet} {
    ::datasheet::status [row gain] {tt 0.7} {}
} unmet

test results-typed {the Results table takes the run's figures and keeps the typed column} {
    set page "<!-- results begin -->\n| row | limit | tt | slow_cold | fast_hot | before |\n| --- | --- | --- | --- | --- | --- |\n| gain (dB) | at most 0.5 | 9 | 9 | 9 | 0.20 / 0.30 |\n<!-- results end -->\n"
    set lines [::datasheet::results $spec [figures values.csv] $page {}]
    list [lsearch -inline $lines "| gain *"] [lsearch -inline $lines "| design *"]
} {{| gain (dB) | at most 0.5 | 0.15 | 0.39 | 0.20 | 0.20 / 0.30 |} {| design (MHz) | 1.8 to 2.2, tt only | 1.891 |  |  |  |}}

# THD at every code, from the post logs of tests/cases/datasheet/run. By
# hand: at tt AP- at code 15 (2.01%) is the only figure past 2% above code
# 5, and at slow_cold codes 7 to 9 stay within 2% (1.88, 1.82 and 1.87% on
# AP+), code 10 reads 2.00% on AP+ and 2.01% on AP-.
set run [file join $cases run]

test thd-codes {each code takes the larger of AP+ and AP-} {
    set thd [::datasheet::thd_codes $run tt]
    list [dict get $thd 0] [dict get $thd 15] [dict get $thd 14]
} {13.44 2.01 1.17}

test thd-words {the sentence names the codes within 2% at every corner} {
    set thd [dict create tt [::datasheet::thd_codes $run tt] slow_cold [::datasheet::thd_codes $run slow_cold]]
    lindex [::datasheet::thd_section $thd 2] 0
} {THD at 20 uA peak-to-peak stays within 2% at codes 6 to 14 at tt and 7 to 9 at slow_cold, and misses it at every other code.}

test thd-missing {a corner without a thd post log fails} -body {
    ::datasheet::thd_codes $run fast_hot
} -returnCodes error -result {no thd post log at fast_hot}

test worst-codes {a THD row names the code of its worst figure at each corner, AP+ and AP- apart} {
    set rows [list [dict create name thd_app figure thd.app20_pct corners {tt slow_cold}] \
        [dict create name thd_apn figure thd.apn20_pct corners {tt slow_cold}] \
        [dict create name gain figure ac.gain_db corners {tt slow_cold}]]
    set codes [::datasheet::worst_codes [dict create rows $rows] $run]
    list $codes [::datasheet::cell $codes thd_app tt % 13.44] [::datasheet::cell $codes gain tt dB 0.15]
} {{thd_app {tt 0 slow_cold 0} thd_apn {tt 0 slow_cold 0}} {13.44 at code 0} 0.15}

# Numbers
test number-scaled {Hz is shown in MHz and a rounded zero has no sign} {
    list [::datasheet::number Hz 1891096.4] [::datasheet::number dB -0.001] [::datasheet::number {} 0.1047 percent]
} {1.891 0.00 10.5}

test number-unit {a unit without a format fails} -body {
    ::datasheet::number ns 1
} -returnCodes error -result {datasheet: no format for the unit 'ns'}

cleanupTests
