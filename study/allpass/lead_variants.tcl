# Lead variants for study/allpass/lead.tcl: the triode nfet of the allpass
# core's lead in eight fingers, named n<total width in um> at L 0.5 um and
# l<length>-n<total width> at other lengths, and the attempts on the loss
# below f0

namespace eval ::lead {
    variable variants [dict create]
}

proc ::lead::variant {name text edits {benches {}}} {
    variable variants
    dict set variants $name [dict create text $text edits $edits benches $benches]
}

# The width and length variants below edit the committed sizes. Their rows
# in lead.tsv were run before the d3 and well capacitors of
# study/allpass/hf.tcl, on the sizes that lead-only names in full.
::lead::variant drawn "the committed sizes" {}
::lead::variant lead-only "the committed lead of 16.25/0.6 um before the d3 and well capacitors" \
    {{cccii1 groups compensation} {3 1 0} {allpass well_capacitor} {4 1.5 0} {allpass lead} {16.25 0.6 8}}

foreach width {70 80 90 100 105 110 115 120 130} {
    ::lead::variant n$width "nfet $width/0.5 in 8 fingers" \
        [list {allpass lead} [list [expr {$width / 8.0}] 0.5 8]] {loop}
}

# Longer devices at about the same W/L, which carry more gate capacitance
foreach {length widths} {0.55 {110 115 121} 0.6 {115 120 130} 0.75 {150 165 180} 1 {200 220 240}} {
    foreach width $widths {
        ::lead::variant l$length-n$width "nfet $width/$length in 8 fingers" \
            [list {allpass lead} [list [expr {$width / 8.0}] $length 8]] {loop}
    }
}

# The conveyor study's two attempts on CCCII2's Y conductance, retried with
# the committed lead. Both halve IO2, so the lead is twice as wide to keep its
# resistance.
lassign [dict get [::wigwag::sizes::load [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] design sizes.tcl]] allpass lead] width length count
::lead::variant q8 "CCCII2's input branch at Iq/8: X stage of 8 units at half IO2, loop halves halved" [list \
    {cccii2 units xstage} 8 {cccii2 units follower} 8 {cccii2 groups nloop} {0.5 0.5 1} \
    {cccii2 groups ploop} {6.25 0.2 1} {cccii2 bias unit} 5.62485e-8 \
    {allpass lead} [list [expr {2 * $width}] $length $count]] {thd loop}
::lead::variant g2 "g2 = 1 and g3 = 8 with CCCII2 at half its current, loop halves halved" [list \
    {cccii2 units zp1} 2 {cccii2 units zp2} 16 {cccii2 groups nloop} {0.5 0.5 1} \
    {cccii2 groups ploop} {6.25 0.2 1} {cccii2 bias unit} 5.62485e-8 \
    {allpass lead} [list [expr {2 * $width}] $length $count]] {thd loop}
# A third attempt: CCCII2's input-branch source twice as wide, so that it
# needs less drop and stays further from triode as node cap moves
::lead::variant src2 "CCCII2's input-branch source twice as wide (8/0.5 fingers)" \
    {{cccii2 groups source} {8 0.5 2}} {thd loop}
