package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout generator.tcl]

# The netlist reader only asks whether the kit has a generator for a model
namespace eval ::sky130 {}
foreach model {nfet_01v8 pfet_01v8 res_high_po_0p35 res_high_po_2p85 cap_mim_m3_1} {
    proc ::sky130::sky130_fd_pr__${model}_draw {parameters} {}
}

set conveyor [makeFile {.subckt conv y x vdd vss
XM1 a a y vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XM2 x a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=2
.ends conv
} conv.spice]

set core [makeFile {.subckt core vdd vss in out
Xx1 in out vdd vss conv
XRZ crz out vss sky130_fd_pr__res_high_po W=2.85 L=1.8 mult=1 m=1
XRP out vdd vss sky130_fd_pr__res_high_po W=0.35 L=220 mult=1 m=1
XCN crz vss sky130_fd_pr__cap_mim_m3_1 W=56.019 L=56.019 m=1
.ends
} core.spice]

proc devices {} {
    global core conveyor
    return [dict get [layout::read_subckt [list $core $conveyor] core] devices]
}

test expand-names {devices of an instance take its name and inner nets its prefix} {
    set devices [devices]
    list [lsort [dict keys $devices]] [dict get $devices Xx1/XM1 d] [dict get $devices Xx1/XM1 s] \
        [dict get $devices Xx1/XM2 d] [dict get $devices Xx1/XM2 m]
} {{XCN XRP XRZ Xx1/XM1 Xx1/XM2} Xx1/a in out 2}

test expand-missing {an instance of a subcircuit that no file holds fails} -body {
    layout::read_subckt [list $core] core
} -returnCodes error -match glob -result {layout: core: Xx1 uses conv, which is neither*}

test expand-ports {an instance with too few nets fails} -body {
    layout::read_subckt [list [makeFile [string map {{Xx1 in out vdd vss conv} {Xx1 in out vdd conv}} \
        [viewFile core.spice]] short.spice] $conveyor] core
} -returnCodes error -match glob -result {*Xx1 connects 3 nets to the 4 ports of conv}

test resistor-model {W picks the kit's fixed-width model} {
    set devices [devices]
    list [dict get $devices XRZ model] [dict get $devices XRP model] [dict get $devices XRP l]
} {sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_0p35 220}

test resistor-width {a width that the kit does not draw fails} -body {
    layout::read_subckt [list [makeFile [string map {W=0.35 W=0.5} [viewFile core.spice]] wide.spice] $conveyor] core
} -returnCodes error -match glob -result {*no generator for sky130_fd_pr__res_high_po_0p50*}

test resistor-repeated {a resistor with m=2 fails} -body {
    layout::read_subckt [list [makeFile [string map {{L=220 mult=1 m=1} {L=220 mult=1 m=2}} \
        [viewFile core.spice]] twice.spice] $conveyor] core
} -returnCodes error -match glob -result {*XRP has m=2*}

test stack-net {the top plate's net is carried up on its resistor end} {
    dict get [layout::read_subckt [list $core $conveyor] core] stacks
} {crz XCN}

test stack-shared {a top plate that also meets a transistor fails} -body {
    layout::read_subckt [list [makeFile [string map {{Xx1 in out} {Xx1 crz out}} [viewFile core.spice]] shared.spice] \
        $conveyor] core
} -returnCodes error -match glob -result {*top plate of XCN (crz) must meet exactly one resistor end or one transistor's drain or source*}

# The lead of the allpass core: the top plate on a triode nfet's drain alone
set lead [makeFile {.subckt lead vss cap g
XCN m cap sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
XML m g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=1 m=8
.ends
} lead.spice]

test stack-drain {a top plate on one transistor's drain is carried up on that transistor} {
    dict get [layout::read_subckt [list $lead] lead] stacks
} {m XCN}

test stack-gate {a top plate on a transistor's gate fails} -body {
    layout::read_subckt [list [makeFile [string map {{XML m g vss} {XML vss m vss}} [viewFile lead.spice]] gate.spice]] lead
} -returnCodes error -match glob -result {*top plate of XCN (m) must meet exactly one resistor end or one transistor's drain or source*}

test stack-two-drains {a top plate on two transistors' drains fails} -body {
    layout::read_subckt [list [makeFile [string map {{.ends} "XM2 m g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1\n.ends"} \
        [viewFile lead.spice]] two.spice]] lead
} -returnCodes error -match glob -result {*top plate of XCN (m) must meet exactly one resistor end or one transistor's drain or source*}

# The metal2 bar on a transistor's top-plate stripes, in units of 5 nm
test plate-bar-two {the bar reaches a pad beyond both outer stripes, at mid height of their overlap} {
    layout::plate_bar {{100 0 130 1000} {400 100 430 900}} "m in group lead"
} {{51 400 479 600} {{115 500} {415 500}}}

test plate-bar-order {the bar is the same with the stripes in the other order} {
    layout::plate_bar {{400 100 430 900} {100 0 130 1000}} "m in group lead"
} {{51 400 479 600} {{415 500} {115 500}}}

test plate-bar-one {a single stripe gets a bar a whole via stack wide, centred on it} {
    layout::plate_bar {{100 0 130 1000}} "m in group lead"
} {{15 400 215 600} {{115 500}}}

test plate-bar-apart {stripes that do not overlap fail} -body {
    layout::plate_bar {{100 0 130 400} {400 380 430 900}} "m in group lead"
} -returnCodes error -result {layout: the stripes of m in group lead do not overlap enough for a bar}

test plate-bar-none {no stripes fail} -body {
    layout::plate_bar {} "m in group lead"
} -returnCodes error -result {layout: no stripes of m in group lead for a bar}

test segments-sum {segments add up to the length and differ by 0.01 um at most} {
    set lengths [layout::segment_lengths 220 16]
    set short [layout::segment_lengths 300.05 22]
    list [llength $lengths] [lsort -unique $lengths] [format %.2f [tcl::mathop::+ {*}$short]] \
        [format %.2f [expr {[tcl::mathfunc::max {*}$short] - [tcl::mathfunc::min {*}$short]}]]
} {16 13.75 300.05 0.01}

test segments-one {one segment keeps the whole length} {
    layout::segment_lengths 1.8 1
} {1.8}

proc placement {text} {
    global core conveyor
    set circuit [layout::read_subckt [list $core $conveyor] core]
    return [layout::read_placement [makeFile $text core.place.tcl] $circuit]
}

test placement-capacitor {the capacitor goes under capacitors, never in a row} -body {
    list [dict get [placement {substrate vss rows {{{n Xx1/XM1} {p Xx1/XM2}} {{r XRZ XRP}}}
        segments {XRP 16} capacitors {XCN top}}] segments] \
        [catch {placement {substrate vss rows {{{n Xx1/XM1} {p Xx1/XM2}} {{r XRZ XRP XCN}}}}} message] $message
} -match glob -result {{XRP 16} 1 {*XCN is a capacitor, which goes under capacitors}}

test placement-segments {segments of a transistor fail} -body {
    placement {substrate vss rows {{{n Xx1/XM1} {p Xx1/XM2}} {{r XRZ XRP}}} segments {Xx1/XM1 2} capacitors {XCN top}}
} -returnCodes error -match glob -result {*Xx1/XM1 has segments but is not a resistor}

test placement-left-out {a group whose only device is left out is dropped, an empty group fails} -body {
    set rows [dict get [placement {substrate vss rows {{{n Xx1/XM1} {p Xx1/XM2} {gone ?XMGONE}} {{r XRZ XRP}}}
        segments {XRP 16} capacitors {XCN top}}] rows]
    list [lmap group [lindex $rows 0] {lindex $group 0}] \
        [catch {placement {substrate vss rows {{{n Xx1/XM1} {p Xx1/XM2} {empty}} {{r XRZ XRP}}}}} message] $message
} -match glob -result {{n p} 1 {*group empty holds no device}}

test read-mag-scale {a cell saved in lambdas reads at twice its numbers, one in half lambdas as written} {
    set lambdas [makeFile "magic\ntech sky130A\ntimestamp 1\n<< ndiff >>\nrect -326 -10 326 10\n<< end >>" lambdas.mag]
    set halves [makeFile "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< ndiff >>\nrect -326 -10 326 10\n<< end >>" halves.mag]
    list [dict get [layout::read_mag $lambdas] ndiff] [dict get [layout::read_mag $halves] ndiff]
} {{{-652 -20 652 20}} {{-326 -10 326 10}}}

test read-mag-odd-scale {a magscale that is no whole multiple of half lambdas fails} -body {
    layout::read_mag [makeFile "magic\ntech sky130A\nmagscale 1 4\n<< ndiff >>\nrect 0 0 4 4\n<< end >>" quarter.mag]
} -returnCodes error -match glob -result {*magscale 1 4 is not a whole multiple of half lambdas}

cleanupTests
