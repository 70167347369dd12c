package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study allpass latch.tcl]

set cases [file join $root tests cases latch]

# The sweep starts at vcm = 0.95 V, so points from 0.8 V down count.
# Hand reading: first_high has 3.1 uA at 0.825 V, above the cut, and its
# least below it is 7.5 uA at 0.8 V; latched dips to -4.4 uA at 0.6 V.
test least-cut {a point just above vcm - 0.15 V does not count, one at it does} {
    ::latch::least [file join $cases first_high.txt] 0.95
} 7.5

test least-negative {a sample that holds cap low reads a negative current} {
    ::latch::least [file join $cases latched.txt] 0.95
} -4.4

test least-order {the least counts whether it lies near vcm or near vss} {
    list [::latch::least [file join $cases first_high.txt] 0.95] [::latch::least [file join $cases last_low.txt] 0.95]
} {7.5 8.1}

test least-garbled {a value that is no number fails} -body {
    ::latch::least [file join $cases garbled.txt] 0.95
} -returnCodes error -match glob -result {measure: *garbled.txt line 3: '2.0e-0x5' is not a number}

test least-missing {a missing sweep fails} -body {
    ::latch::least [file join $cases none.txt] 0.95
} -returnCodes error -match glob -result {measure: no data file *none.txt}

test least-shallow {a sweep that stops above vcm - 0.15 V fails} -body {
    ::latch::least [file join $cases shallow.txt] 0.95
} -returnCodes error -result "latch: [file join $cases shallow.txt] holds no point below 0.8 V"

test held-port {the extracted core gains cap as its last port and keeps its devices} {
    set text [::latch::held [file join $cases sample]]
    list [regexp -line {^\.subckt allpass vdd vss vcm iin app apn ib1 ib2 cap$} $text] \
        [regexp -line {^X0 cap vcn xx2_fzp1 vss } $text]
} {1 1}

test held-other {a netlist without the bench's allpass ports fails} -body {
    set folder [makeDirectory other]
    makeFile ".subckt allpass vdd vss vcm iin app apn\n.ends\n" cells.spice $folder
    ::latch::held $folder
} -returnCodes error -match glob -result {latch: *cells.spice has no allpass subcircuit with the bench's ports}

test deck-header {the deck keeps the sample's header with its seed and sweeps cap from vcm at code 8} {
    set deck [::latch::deck [file join $cases sample] 8]
    list [regexp -line {^\.option seed=3$} $deck] [regexp -line {^\.include cells.spice$} $deck] \
        [regexp -line {^\.include held.spice$} $deck] [regexp -line {^\.param io1=2e-6 a=2 iu=1.12497e-7 code=8$} $deck] \
        [regexp -line {^tran } $deck] [regexp -line {^dc vhold \$&vcm_level 0.05 -0.025$} $deck]
} {1 0 1 1 0 1}

test deck-no-include {a run deck without its cells include fails} -body {
    set folder [makeDirectory bare]
    makeFile "* run\n.param vcm=0.95\n.end\n" run.sp $folder
    ::latch::deck $folder 8
} -returnCodes error -match glob -result {latch: *run.sp has no '.include cells.spice'}

cleanupTests
