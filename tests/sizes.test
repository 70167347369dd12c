package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::sizes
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
    list [catch {wigwag::sizes::load [variant "sink {2 0.5 2}" "sink {0.419 0.5 2}"]}] \
        [catch {wigwag::sizes::load [variant "sink {2 0.5 2}" "sink {0.42 0.5 2}"]}]
} -result {1 0}

test length-limit {a length just under 0.15 um fails} -body {
    wigwag::sizes::load [variant "ploop {6.25 0.2 1}" "ploop {6.25 0.149 4}"]
} -returnCodes error -match glob -result {*ploop length 0.149 lies outside*}

test fingers-missing {a group without its finger count fails} -body {
    wigwag::sizes::load [variant "nloop {1 0.5 1}" "nloop {1 0.5}"]
} -returnCodes error -match glob -result {*nloop needs a finger width, a length and a finger count*}

test fingers-limit {65 fingers fail, 64 load} -body {
    list [catch {wigwag::sizes::load [variant "ploop {6.25 0.2 1}" "ploop {6.25 0.2 65}"]}] \
        [catch {wigwag::sizes::load [variant "ploop {6.25 0.2 1}" "ploop {6.25 0.2 64}"]}]
} -result {1 0}

test units-zero {zero units of the X stage fail, zero units of an output load} -body {
    list [catch {wigwag::sizes::load [variant "xstage 4 input 4" "xstage 0 input 4"]} message] $message \
        [catch {wigwag::sizes::load [variant "zp1 4 zp2 1 zn 4" "zp1 0 zp2 1 zn 4"]}]
} -match glob -result {1 {*units of xstage must be a whole number from 1 to 64*} 0}

test units-fraction {a fraction of a unit fails} -body {
    wigwag::sizes::load [variant "zp2 1 zn 4" "zp2 0.5 zn 4"]
} -returnCodes error -match glob -result {*whole number*}

test units-limit {65 output units fail, 64 load} -body {
    list [catch {wigwag::sizes::load [variant "zp2 8 zn 0" "zp2 65 zn 0"]}] \
        [catch {wigwag::sizes::load [variant "zp2 8 zn 0" "zp2 64 zn 0"]}]
} -result {1 0}

test zn-without-turn {a z- output without a turn fails} -body {
    wigwag::sizes::load [variant "zn 4 turn 2" "zn 4 turn 0"]
} -returnCodes error -match glob -result {*cccii1 has a z- output but no turn*}

test turn-without-zn {a turn with no z- output fails} -body {
    wigwag::sizes::load [variant "zn 0 turn 0" "zn 0 turn 1"]
} -returnCodes error -match glob -result {*cccii2 has a turn but no z- output*}

test no-output {a set with every output at zero units fails} -body {
    wigwag::sizes::load [variant "zp1 1 zp2 8 zn 0" "zp1 0 zp2 0 zn 0"]
} -returnCodes error -match glob -result {*cccii2 has no output*}

test absent {zero units leave CCCII2's z- output and turn out, and nothing of CCCII1} {
    wigwag::sizes::use $design cccii2
    set two [lmap key {zp1 zp2 zn turn} {wigwag::sizes::absent $key}]
    wigwag::sizes::use $design cccii1
    list $two [lmap key {zp1 zp2 zn turn} {wigwag::sizes::absent $key}]
} {{false false true true} {false false false false}}

test cascodes-own {an output's own cascode widths are used, the others take the group's} {
    wigwag::sizes::use [variant "cascodes {}\n        bias {io 2e-6}" "cascodes {zp2 {12 3}}\n        bias {io 2e-6}"] cccii1
    list [wigwag::sizes::cascode_w zp2 p] [wigwag::sizes::cascode_w zp2 n] [wigwag::sizes::cascode_w zp1 p] [wigwag::sizes::cascode_w zp1 n]
} {12 3 4 4}

test cascodes-z-minus {own cascodes on the z- output fail} -body {
    wigwag::sizes::load [variant "cascodes {}\n        bias {io 2e-6}" "cascodes {zn {12 4}}\n        bias {io 2e-6}"]
} -returnCodes error -match glob -result {*'zn' is not a z+ output*}

test cascodes-absent {own cascodes on an output of zero units fail} -body {
    wigwag::sizes::load [variant "cascodes {}\n        bias {io 2e-6}" "cascodes {zp2 {12 4}}\n        units {xstage 4 input 4 zp1 4 zp2 0 zn 4 turn 2 follower 2}\n        bias {io 2e-6}"]
} -returnCodes error -match glob -result {*cccii1 cascodes: zp2 has no units*}

test cascodes-width {an own cascode just under 0.42 um fails} -body {
    wigwag::sizes::load [variant "cascodes {}\n        bias {io 2e-6}" "cascodes {zp2 {12 0.419}}\n        bias {io 2e-6}"]
} -returnCodes error -match glob -result {*zp2 n cascode width 0.419 lies outside*}

test cascodes-shape {own cascodes without the n width fail} -body {
    wigwag::sizes::load [variant "cascodes {}\n        bias {io 2e-6}" "cascodes {zp2 12}\n        bias {io 2e-6}"]
} -returnCodes error -match glob -result {*need a p and an n finger width*}

test zero-fingers {only the gate capacitor on d3 may have zero fingers, and is then left out} -body {
    set data [wigwag::sizes::load $design]
    wigwag::sizes::use $design cccii2
    list [wigwag::sizes::unused compensation] [wigwag::sizes::unused follower] \
        [catch {wigwag::sizes::load [variant "follower {5 0.15 8}" "follower {5 0.15 0}"]} message] $message \
        [catch {wigwag::sizes::load [variant "compensation {3 1 0}" "compensation {3 1 1}"]}]
} -match glob -result {true false 1 {*follower finger count must be a whole number from 1 to 64*} 0}

test unknown-group {a group the drawing does not know fails} -body {
    wigwag::sizes::load [variant "compensation {3 1 0}" "compensation {3 1 0} spare {1 1 1}"]
} -returnCodes error -match glob -result {*unknown group 'spare'*}

test missing-group {a missing group fails} -body {
    wigwag::sizes::load [variant " compensation {3 1 0}" ""]
} -returnCodes error -match glob -result {*cccii2 has no group compensation*}

test forward-limit {a well bias just past 0.4 V fails} -body {
    wigwag::sizes::load [variant "forward 0.3" "forward 0.401"]
} -returnCodes error -match glob -result {*forward 0.401 lies outside*}

test bias-garbled {a bias current that is no number fails} -body {
    wigwag::sizes::load [variant "io 2e-6" "io 2u"]
} -returnCodes error -match glob -result {*io '2u' is not a number*}

test width-nan {a width of nan fails} -body {
    wigwag::sizes::load [variant "ploop {6.25 0.2 1}" "ploop {nan 0.2 4}"]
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
    list [wigwag::sizes::w nloop] [wigwag::sizes::l ploop] [wigwag::sizes::units zp2] [wigwag::sizes::gain cccii1 zp2] \
        [wigwag::sizes::gain cccii2 zp2] [wigwag::sizes::count ploop xstage] [wigwag::sizes::count pmirror zp2] [wigwag::sizes::w pmirror]
} {1 0.2 8 0.25 4.0 8 8 1.4}

test bench-replicas {the bench bias scales the source and sink replicas and the cascode replica by their shares} {
    wigwag::sizes::use $design cccii2
    set lines [split [wigwag::sizes::bench_replicas 2 k*io2 k*unit2] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} {10 {ibp2 bp2 0 {0.5*k*io2}} {xbp2 bp2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1} {xbn2 bn2 bn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1} {vcr2 vdd rp2 0.22} {icp2 vcp2 0 {0.25*k*unit2}} {xcp2 vcp2 vcp2 rp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2.0}}

test replica-share-whole {a replica share that leaves a fraction of a finger fails} -body {
    wigwag::sizes::load [variant "replica_share 0.5" "replica_share 0.3"]
} -returnCodes error -match glob -result {*source of 2 fingers has no replica at a share of 0.3*}

test replica-share-limit {a replica share just over 1 fails} -body {
    wigwag::sizes::load [variant "replica_share 0.5" "replica_share 1.01"]
} -returnCodes error -match glob -result {*replica_share 1.01 lies outside*}

test cascode-share-limit {a cascode share that stretches the replica past 20 um fails, one that reaches 20 um loads} -body {
    list [catch {wigwag::sizes::load [variant "cascode_share 0.25" "cascode_share 0.0249"]}] \
        [catch {wigwag::sizes::load [variant "cascode_share 0.25" "cascode_share 0.025"]}]
} -result {1 0}

test share-missing {local bias without its cascode share fails} -body {
    wigwag::sizes::load [variant " cascode_share 0.25" ""]
} -returnCodes error -match glob -result {*local_bias has no cascode_share*}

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
    wigwag::sizes::load [variant "capacitance 5.9e-12 " ""]
} -returnCodes error -match glob -result {*allpass has no capacitance*}

test capacitance-limit {a node capacitance just over 100 pF fails} -body {
    wigwag::sizes::load [variant "capacitance 5.9e-12" "capacitance 1.01e-10"]
} -returnCodes error -match glob -result {*capacitance 1.01e-10 lies outside*}

test capacitance-garbled {a capacitance with a unit suffix fails} -body {
    wigwag::sizes::load [variant "capacitance 5.9e-12" "capacitance 5.91p"]
} -returnCodes error -match glob -result {*'5.91p' is not a number*}

test capacitor-side {the MIM side gives the node capacitance at 2 fF/um2 with the 0.15 um edge allowance} {
    wigwag::sizes::load $design
    set side [wigwag::sizes::capacitor_side]
    list $side [expr {abs(2e-15 * ($side + 0.15) ** 2 - 5.9e-12) < 1e-16}]
} {54.164 1}

test rz-left-over {a poly lead resistor, which the core no longer has, fails as an unknown entry} -body {
    wigwag::sizes::load [variant "capacitance 5.9e-12" "capacitance 5.9e-12 rz {2.85 2.0}"]
} -returnCodes error -match glob -result {*allpass has an unknown entry 'rz'}

test resistor-length {a drop resistor just shorter than 0.5 um fails} -body {
    wigwag::sizes::load [variant "drop_resistor {0.35 207}" "drop_resistor {0.35 0.49}"]
} -returnCodes error -match glob -result {*drop_resistor length 0.49 lies outside*}

test resistor-garbled {a drop resistor given in ohms fails} -body {
    wigwag::sizes::load [variant "drop_resistor {0.35 207}" "drop_resistor 206000"]
} -returnCodes error -match glob -result {*drop_resistor must be a res_high_po width and length*}

test core-resistor-missing {local bias without its drop resistor fails} -body {
    wigwag::sizes::load [variant " drop_resistor {0.35 207}" ""]
} -returnCodes error -match glob -result {*local_bias has no drop_resistor*}

test core-unknown {an unknown local bias entry fails} -body {
    wigwag::sizes::load [variant "well_resistor {0.35 285}" "well_resistor {0.35 285} spare 1"]
} -returnCodes error -match glob -result {*local_bias has an unknown entry 'spare'*}

test core-resistor-width {a drop resistor at a width the kit does not draw fails} -body {
    wigwag::sizes::load [variant "drop_resistor {0.35 207}" "drop_resistor {0.5 220}"]
} -returnCodes error -match glob -result {*drop_resistor width 0.5 is none of the kit's*}

test core-resistor-length {a well resistor just past 1000 um fails, one at it loads} -body {
    list [catch {wigwag::sizes::load [variant "well_resistor {0.35 285}" "well_resistor {0.35 1000.1}"]}] \
        [catch {wigwag::sizes::load [variant "well_resistor {0.35 285}" "well_resistor {0.35 1000}"]}]
} -result {1 0}

test core-fingers-whole {mirror units that leave the cascode replicas a fraction of a finger fail} -body {
    wigwag::sizes::load [variant "input 4 zp1 4" "input 3 zp1 4"]
} -returnCodes error -match glob -result {*cascode replicas take 1.5 fingers, not a whole number*}

test core-devices {the core's bias devices follow CCCII1's and CCCII2's groups and the shares} {
    wigwag::sizes::use $design cccii1
    lmap device {MB1 MB4 MB5 MB7 MB8 MB9 MB10 MB12} {
        list [wigwag::sizes::core $device w] [wigwag::sizes::core $device l] [wigwag::sizes::core $device m]
    }
} {{2 0.5 2} {4 0.5 1} {2 0.5 1} {2 0.5 1} {4 2.0 2} {4 0.5 1} {4 2.0 2} {2 0.5 1}}

test core-resistors {the core's resistors are width and length, with no finger count} -body {
    wigwag::sizes::use $design cccii1
    list [wigwag::sizes::core RP l] [wigwag::sizes::core RWN l] [wigwag::sizes::core RWP w] [catch {wigwag::sizes::core RN m} message] $message
} -result {207 285 0.35 1 {sizes: RN of the allpass core has no m}}

# The design file with its lead replaced, or removed when lead is empty
proc lead {lead} {
    global design
    set channel [open $design]
    set text [read $channel]
    close $channel
    set entry [expr {$lead eq "" ? "" : " lead [list $lead]"}]
    if {![regsub { lead \{[^\}]*\}} $text $entry text]} {
        error "test: the sizes file has no lead"
    }
    return [makeFile $text lead.tcl]
}

test lead-missing {sizes without the lead's nfet fail} -body {
    wigwag::sizes::load [lead ""]
} -returnCodes error -match glob -result {*allpass has no lead}

test lead-count {a lead of 0, 2.5 or 65 fingers fails, one of 64 loads} -body {
    list {*}[lmap count {0 2.5 65} {catch {wigwag::sizes::load [lead [list 20 0.5 $count]]}}] \
        [catch {wigwag::sizes::load [lead {2 0.5 64}]}]
} -result {1 1 1 0}

test lead-width {an nfet finger just narrower than 0.42 um fails} -body {
    wigwag::sizes::load [lead {0.41 0.5 8}]
} -returnCodes error -match glob -result {*allpass lead width 0.41 lies outside*}

test lead-garbled {a lead without a device count fails} -body {
    wigwag::sizes::load [lead {20 0.5}]
} -returnCodes error -match glob -result {*allpass lead needs a finger width, a length and a finger count}

test core-lead {the lead's nfet ML takes the width, length and count of the lead} {
    wigwag::sizes::use [lead {17.5 0.6 8}] cccii1
    list [wigwag::sizes::core ML w] [wigwag::sizes::core ML l] [wigwag::sizes::core ML m]
} {17.5 0.6 8}

# The design file with its well capacitor replaced, or removed when empty
proc well {well} {
    global design
    set channel [open $design]
    set text [read $channel]
    close $channel
    set entry [expr {$well eq "" ? "" : " well_capacitor [list $well]"}]
    if {![regsub { well_capacitor \{[^\}]*\}} $text $entry text]} {
        error "test: the sizes file has no well capacitor"
    }
    return [makeFile $text well.tcl]
}

test well-missing {sizes without the well capacitor fail} -body {
    wigwag::sizes::load [well ""]
} -returnCodes error -match glob -result {*allpass has no well_capacitor}

test well-count {a well capacitor of 65 or 1.5 fingers fails, one of none or 64 loads} -body {
    list {*}[lmap count {65 1.5} {catch {wigwag::sizes::load [well [list 4 1.5 $count]]}}] \
        {*}[lmap count {0 64} {catch {wigwag::sizes::load [well [list 4 1.5 $count]]}}]
} -result {1 1 0 0}

test well-width {a pfet finger just wider than 20 um fails} -body {
    wigwag::sizes::load [well {20.01 1.5 6}]
} -returnCodes error -match glob -result {*allpass well_capacitor width 20.01 lies outside*}

test core-well {the pfet MW takes the well capacitor's size and is left out at no fingers} {
    wigwag::sizes::use [well {5 2 3}] cccii1
    set drawn [list [wigwag::sizes::core MW w] [wigwag::sizes::core MW l] [wigwag::sizes::core MW m] \
        [wigwag::sizes::core_unused MW]]
    wigwag::sizes::use [well {5 2 0}] cccii1
    list {*}$drawn [wigwag::sizes::core_unused MW]
} {5 2 3 false true}

test core-unknown-device {a device the core does not have fails} -body {
    wigwag::sizes::use $design cccii1
    wigwag::sizes::core MB13 w
} -returnCodes error -result {sizes: the allpass core has no device MB13}

cleanupTests
