# Allpass core variants for study/matching/core.tcl: entries of design/sizes.tcl replaced.
# Variants other than drawn name every group they change from the sizes
# before the study, so that they mean the same on the chosen sizes

namespace eval ::matching {
    variable variants [dict create]
}

proc ::matching::variant {name text edits} {
    variable variants
    dict set variants $name [dict create text $text edits $edits]
}

::matching::variant drawn "the committed sizes" {}

::matching::variant before "the sizes before the mismatch study: n mirror units of one 1.4/0.35 finger" {
    {cccii1 groups nmirror} {1.4 0.35 1} {cccii2 groups nmirror} {1.4 0.35 1}
}

::matching::variant m4f "mirror units of four 1.4/0.35 fingers" {
    {cccii1 groups pmirror} {1.4 0.35 4} {cccii1 groups nmirror} {1.4 0.35 4}
    {cccii2 groups pmirror} {1.4 0.35 4} {cccii2 groups nmirror} {1.4 0.35 4}
}

::matching::variant m2x "mirror units of one 2.8/0.7 finger" {
    {cccii1 groups pmirror} {2.8 0.7 1} {cccii1 groups nmirror} {2.8 0.7 1}
    {cccii2 groups pmirror} {2.8 0.7 1} {cccii2 groups nmirror} {2.8 0.7 1}
}

::matching::variant n2x "n mirror units of one 2.8/0.7 finger, p mirror as drawn" {
    {cccii1 groups nmirror} {2.8 0.7 1} {cccii2 groups nmirror} {2.8 0.7 1}
}

::matching::variant n4f "n mirror units of four 1.4/0.35 fingers, p mirror as drawn" {
    {cccii1 groups nmirror} {1.4 0.35 4} {cccii2 groups nmirror} {1.4 0.35 4}
}

::matching::variant p2f "p mirror units of two 1.4/0.35 fingers, n mirror as drawn" {
    {cccii1 groups pmirror} {1.4 0.35 2} {cccii2 groups pmirror} {1.4 0.35 2}
    {cccii1 groups nmirror} {1.4 0.35 1} {cccii2 groups nmirror} {1.4 0.35 1}
}

::matching::variant n2f "n mirror units of two 1.4/0.35 fingers" {
    {cccii1 groups nmirror} {1.4 0.35 2} {cccii2 groups nmirror} {1.4 0.35 2}
}

::matching::variant n2s "n mirror units of one 2/0.5 finger" {
    {cccii1 groups nmirror} {2 0.5 1} {cccii2 groups nmirror} {2 0.5 1}
}

::matching::variant m2s "mirror units of one 2/0.5 finger, p and n" {
    {cccii1 groups pmirror} {2 0.5 1} {cccii1 groups nmirror} {2 0.5 1}
    {cccii2 groups pmirror} {2 0.5 1} {cccii2 groups nmirror} {2 0.5 1}
}

::matching::variant bias4 "input-branch source and sink of four fingers, so the bias copies match better" {
    {cccii1 groups source} {4 0.5 4} {cccii1 groups sink} {2 0.5 4}
    {cccii2 groups source} {4 0.5 4} {cccii2 groups sink} {2 0.5 4}
    {cccii1 groups nmirror} {1.4 0.35 1} {cccii2 groups nmirror} {1.4 0.35 1}
}

::matching::variant loopl2 "as drawn, with CCCII2's loop pair twice as long, for its Iq/IO ratio" {
    {cccii2 groups nloop} {1 1 1} {cccii2 groups ploop} {6.25 0.4 2}
}

::matching::variant loopl "as drawn, with both conveyors' loop pairs twice as long" {
    {cccii1 groups nloop} {1 1 1} {cccii1 groups ploop} {6.25 0.4 1}
    {cccii2 groups nloop} {1 1 1} {cccii2 groups ploop} {6.25 0.4 2}
}

::matching::variant loopn2w "as drawn, with CCCII2's n loop devices twice as wide (1 um to 2 um)" {
    {cccii2 groups nloop} {2 0.5 1}
}

::matching::variant loopn2l "as drawn, with CCCII2's n loop devices twice as long (0.5 um to 1 um)" {
    {cccii2 groups nloop} {1 1 1}
}

::matching::variant sinkw "as drawn, with the input-branch sink fingers and so their bias replicas twice as wide" {
    {cccii1 groups sink} {4 0.5 2} {cccii2 groups sink} {4 0.5 2}
}

::matching::variant io1x15 "as drawn, with IO1 at 3 uA instead of 2 uA" {
    {cccii1 bias io} 3e-6
}

::matching::variant io1x2 "as drawn, with IO1 at 4 uA instead of 2 uA" {
    {cccii1 bias io} 4e-6
}
