# Variants of the allpass core for study/allpass/hf.tcl: compensation on the
# d3 node of a conveyor and decoupling of the local bias nodes

namespace eval ::hf {
    variable variants [dict create]
}

proc ::hf::variant {name text edits} {
    ::variant::define ::hf::variants $name $text $edits
}

::hf::variant drawn "the committed sizes" {}

# The first variants keep the lead of 16.25/0.6 um and have no well
# capacitor, as the core before this study
set ::hf::first {{allpass lead} {16.25 0.6 8} {allpass well_capacitor} {4 1.5 0}}

# gate capacitor from d3 to vss in CCCII1, fingers of 3/1 um
foreach count {4 6 8 10 12} {
    ::hf::variant c1-$count "CCCII1 d3 capacitor of $count fingers 3/1 um" \
        [list {cccii1 groups compensation} [list 3 1 $count] {*}$::hf::first]
}

# the lead retuned with the CCCII1 capacitor: narrower or longer fingers
# give it more resistance (16.25 um fingers in an odd count were extracted
# with ib2 shorted to vss when this study ran)
foreach {name count lead} {
    c1-8-w15 8 {15 0.6 8} c1-8-l65 8 {16.25 0.65 8} c1-8-w17 8 {17.5 0.6 8} c1-10-l65 10 {16.25 0.65 8}
    c1-8-w14 8 {14 0.6 8} c1-8-w13 8 {13 0.6 8} c1-8-w12 8 {12 0.6 8} c1-9-w14 9 {14 0.6 8}
    c1-7-w15 7 {15 0.6 8}
} {
    ::hf::variant $name "CCCII1 d3 capacitor of $count fingers 3/1 um, lead of 8 fingers [lindex $lead 0]/[lindex $lead 1] um" \
        [list {cccii1 groups compensation} [list 3 1 $count] {allpass lead} $lead {allpass well_capacitor} {4 1.5 0}]
}

# the capacitor's shape and size with the lead of 8 fingers 13/0.6 um
foreach {name compensation} {
    k25x1-8 {2.5 1 8} k3x085-8 {3 0.85 8} k4x1-6 {4 1 6} k3x09-8 {3 0.9 8} k2x1-10 {2 1 10} k5x1-4 {5 1 4}
} {
    ::hf::variant $name "CCCII1 d3 capacitor of [lindex $compensation 2] fingers [lindex $compensation 0]/[lindex $compensation 1] um, lead of 8 fingers 13/0.6 um" \
        [list {cccii1 groups compensation} $compensation {allpass lead} {13 0.6 8} {allpass well_capacitor} {4 1.5 0}]
}

# the core before this repair: no d3 capacitor and no well capacitor
::hf::variant before "no d3 capacitor, no well capacitor, lead of 8 fingers 16.25/0.6 um" \
    {{cccii1 groups compensation} {3 1 0} {allpass well_capacitor} {4 1.5 0} {allpass lead} {16.25 0.6 8}}

# with the pfet capacitor from wp to vdd
foreach {name compensation lead well} {
    w6-k5x1-4 {5 1 4} {13 0.6 8} {4 1.5 6}
    w6-k5x1-3 {5 1 3} {13 0.6 8} {4 1.5 6}
    w6-c1-8 {3 1 8} {13 0.6 8} {4 1.5 6}
    w4-k5x1-4 {5 1 4} {13 0.6 8} {4 1.5 4}
    w0-k5x1-4 {5 1 4} {13 0.6 8} {4 1.5 0}
    w6-k5x1-5 {5 1 5} {13 0.6 8} {4 1.5 6}
    w6-k6x1-4 {6 1 4} {13 0.6 8} {4 1.5 6}
    w6-k5x1-4-l14 {5 1 4} {14 0.6 8} {4 1.5 6}
    w4-k6x1-4 {6 1 4} {13 0.6 8} {4 1.5 4}
    w2-k6x1-4 {6 1 4} {13 0.6 8} {4 3 2}
} {
    ::hf::variant $name "CCCII1 d3 capacitor of [lindex $compensation 2] fingers [lindex $compensation 0]/[lindex $compensation 1] um, lead of 8 fingers [lindex $lead 0]/[lindex $lead 1] um, well capacitor of [lindex $well 2] fingers [lindex $well 0]/[lindex $well 1] um" \
        [list {cccii1 groups compensation} $compensation {allpass lead} $lead {allpass well_capacitor} $well]
}
