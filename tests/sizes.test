package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wigwag sizes.tcl]
set design [file join $root design sizes.tcl]

# The design file with one replacement, written to a temporary file
proc variant {from to} {
    global design
    set channel [open $design]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "test: '$from' is not in the sizes file"
    }
    return [makeFile [string map [list $from $to] $text] variant.tcl]
}

test load-design {the committed sizes load} {
    dict keys [wigwag::sizes::load $design]
} {cccii1 cccii2 local_bias allpass}

test load-missing {a missing file fails} -body {
    wigwag::sizes::load [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test load-garbled {a file that is not Tcl fails with one line} -body {
    wigwag::sizes::load [makeFile "set sizes \{cccii1" garbled.tcl]
} -returnCodes error -match glob -result {sizes: *}

test load-no-variable {a file that sets no sizes fails} -body {
    wigwag::sizes::load [makeFile "set other 1" other.tcl]
} -returnCodes error -match glob -result {*no variable sizes*}

test load-unsafe {the file runs in a safe interpreter} -body {
    wigwag::sizes::load [makeFile "exec true; set sizes {}" unsafe.tcl]
} -returnCodes error -match glob -result {sizes: *exec*}

test width-limit {a width just under the kit's 0.42 um fails, one at it loads} -body {
    list [catch {wigwag::sizes::load [variant "sink {4 0.5 1}" "sink {0.419 0.5 1}"]}] \
        [catch {wigwag::sizes::load [variant "sink {4 0.5 1}" "sink {0.42 0.5 1}"]}]
} -result {1 0}

test length-limit {a length just under 0.15 um fails} -body {
    wigwag::sizes::load [variant "ploop {6.25 0.15 16}" "ploop {6.25 0.149 16}"]
} -returnCodes error -match glob -result {*ploop length 0.149 lies outside*}

test fingers-missing {a group without its finger count fails} -body {
    wigwag::sizes::load [variant "nloop {3 0.5 1}" "nloop {3 0.5}"]
} -returnCodes error -match glob -result {*nloop needs a finger width, a length and a finger count*}

test fingers-limit {65 fingers fail, 64 load} -body {
    list [catch {wigwag::sizes::load [variant "ploop {6.25 0.15 16}" "ploop {6.25 0.15 65}"]}] \
        [catch {wigwag::sizes::load [variant "ploop {6.25 0.15 16}" "ploop {6.25 0.15 64}"]}]
} -result {1 0}

test units-zero {zero units fail} -body {
    wigwag::sizes::load [variant "zn1 1 zn2 4" "zn1 0 zn2 4"]
} -returnCodes error -match glob -result {*units of zn1*}

test units-fraction {a fraction of a unit fails} -body {
    wigwag::sizes::load [variant "zn1 1 zn2 4" "zn1 0.5 zn2 4"]
} -returnCodes error -match glob -result {*whole number*}

test unknown-group {a group the drawing does not know fails} -body {
    wigwag::sizes::load [variant "compensation {3 2 1}" "compensation {3 2 1} spare {1 1 1}"]
} -returnCodes error -match glob -result {*unknown group 'spare'*}

test missing-group {a missing group fails} -body {
    wigwag::sizes::load [variant " compensation {3 2 1}" ""]
} -returnCodes error -match glob -result {*cccii1 has no group compensation*}

test forward-limit {a well bias just past 0.4 V fails} -body {
    wigwag::sizes::load [variant "forward 0.3" "forward 0.401"]
} -returnCodes error -match glob -result {*forward 0.401 lies outside*}

test bias-garbled {a bias current that is no number fails} -body {
    wigwag::sizes::load [variant "io 4e-6" "io 4u"]
} -returnCodes error -match glob -result {*io '4u' is not a number*}

test width-nan {a width of nan fails} -body {
    wigwag::sizes::load [variant "ploop {6.25 0.15 16}" "ploop {nan 0.15 16}"]
} -returnCodes error -match glob -result {*ploop width 'nan' is not a number*}

test code-range {codes 0 and 15 are accepted and 16 fails} -body {
    set data [wigwag::sizes::load $design]
    set two [dict get $data cccii2]
    list [expr {[wigwag::sizes::bias_current $two 0] > 0}] [expr {[wigwag::sizes::bias_current $two 15] > [wigwag::sizes::bias_current $two 0]}] \
        [catch {wigwag::sizes::bias_current $two 16}]
} -result {1 1 1}

test dac-law {IO2 follows (a + code) times the unit} {
    set data [wigwag::sizes::load $design]
    set two [dict get $data cccii2]
    set a [dict get $two bias a]
    set unit [dict get $two bias unit]
    expr {abs([wigwag::sizes::bias_current $two 8] - ($a + 8) * $unit) < 1e-15}
} 1

test accessors {the accessors read the selected set} {
    wigwag::sizes::use $design cccii2
    list [wigwag::sizes::w nloop] [wigwag::sizes::l ploop] [wigwag::sizes::units zp] [wigwag::sizes::gain cccii1 zn1] \
        [wigwag::sizes::count ploop xstage] [wigwag::sizes::count pmirror zn1]
} {3 0.15 1 0.25 16 4}

test bench-replicas {the bench bias takes the selected set's source and sink and the replica} {
    wigwag::sizes::use $design cccii2
    set lines [split [wigwag::sizes::bench_replicas 2 k*io2 k*unit2] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lindex $lines 6]
} {10 {ibp2 bp2 0 {k*io2}} {xbp2 bp2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2} {vcr2 vdd rp2 0.22} {xcp2 vcp2 vcp2 rp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5}}

test no-set {a set that is not in the file fails} -body {
    wigwag::sizes::use $design cccii3
} -returnCodes error -match glob -result {*no size set cccii3*}

test replica-shape {a cascode replica without its length fails} -body {
    wigwag::sizes::load [variant "replica {4 0.5}" "replica 4"]
} -returnCodes error -match glob -result {*replica must be a width and a length*}

test replica-limit {a replica length just under 0.15 um fails, one at it loads} -body {
    list [catch {wigwag::sizes::load [variant "replica {4 0.5}" "replica {4 0.149}"]}] \
        [catch {wigwag::sizes::load [variant "replica {4 0.5}" "replica {4 0.15}"]}]
} -result {1 0}

test capacitance-missing {sizes without the node capacitance fail} -body {
    wigwag::sizes::load [variant "allpass {capacitance 5.95e-12}" ""]
} -returnCodes error -match glob -result {*allpass has no capacitance*}

test capacitance-limit {a node capacitance just over 100 pF fails} -body {
    wigwag::sizes::load [variant "capacitance 5.95e-12" "capacitance 1.01e-10"]
} -returnCodes error -match glob -result {*capacitance 1.01e-10 lies outside*}

test capacitance-garbled {a capacitance with a unit suffix fails} -body {
    wigwag::sizes::load [variant "capacitance 5.95e-12" "capacitance 5.91p"]
} -returnCodes error -match glob -result {*'5.91p' is not a number*}

cleanupTests
