package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] wigwag]
package require wigwag::figures

set line "conveyor tt: c1_rx_ohm=7130.6, c2_rx_ohm=6730.4, c1_beta=0.92917"

test parse-line {the figures of one corner come back by name} {
    dict get [wigwag::figures::parse "noise\n$line\nNot a sign-off." conveyor tt {c1_rx_ohm}] c2_rx_ohm
} 6730.4

test parse-other-corner {another corner's line is not taken} -body {
    wigwag::figures::parse $line conveyor slow_cold {c1_rx_ohm}
} -returnCodes error -match glob -result {*no line for conveyor at slow_cold*}

test parse-missing {a figure that was not printed fails} -body {
    wigwag::figures::parse $line conveyor tt {c1_alpha}
} -returnCodes error -match glob -result {*printed no c1_alpha*}

test parse-garbled {a value that is no number fails} -body {
    wigwag::figures::parse "conveyor tt: c1_rx_ohm=nan, c2_rx_ohm=1" conveyor tt {}
} -returnCodes error -match glob -result {*not a number*}

test parse-broken-pair {a broken pair fails} -body {
    wigwag::figures::parse "conveyor tt: c1_rx_ohm 7130" conveyor tt {}
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
