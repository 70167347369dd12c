# Size sets of the study variants

namespace eval ::study {
    variable variants [dict create]
    variable descriptions [dict create]
}

# Output mirrors shared by every variant: finger width and length in um,
# fingers per unit, as drawn
set ::study::mirrors {
    pmirror {4 0.5 1} pcascode {4 0.5 1} nmirror {2 0.5 1} ncascode {4 0.5 1}
    follower {5 0.15 8} source {4 0.5 2} sink {4 0.5 1} cascode_drop 0.22 replica {4 0.5} forward 0.3 compensation {3 2 1}
}

# Mirror units of both conveyors for the gains g1 g2 g3 and a turn share
# (turn units over the units of the z- outputs). In the paper's connection
# CCCII1 feeds cap from a z- output and CCCII2 feeds iin from two; in the z+
# connection both come from z+ outputs and CCCII2 has no z- output.
proc ::study::units {g1 g2 g3 turn connection} {
    if {abs(4 * $g1 - round(4 * $g1)) > 1e-9 || abs(2 * $g2 - round(2 * $g2)) > 1e-9 || abs(2 * $g3 - round(2 * $g3)) > 1e-9} {
        error "study: gains $g1 $g2 $g3 need other input units"
    }
    if {$connection eq "zplus"} {
        set one [dict create input 4 zp1 4 zp2 [expr {round(4 * $g1)}] zn 4]
        set two [dict create input 2 zp1 [expr {round(2 * $g2)}] zp2 [expr {round(2 * $g3)}] zn 0]
    } elseif {$connection eq "zminus"} {
        if {$g3 != round($g3)} {
            error "study: g3 $g3 must be whole in the paper's connection"
        }
        set one [dict create input 4 zp 4 zn1 [expr {round(4 * $g1)}] zn2 4]
        set two [dict create input 2 zp [expr {round(2 * $g2)}] zn1 [expr {round($g3)}] zn2 [expr {round($g3)}]]
    } else {
        error "study: unknown connection '$connection'"
    }
    foreach name {one two} {
        set sum 0
        dict for {port count} [set $name] {
            if {[string match zn* $port]} {incr sum $count}
        }
        dict set $name turn [expr {$sum == 0 ? 0 : max(1, round($turn * $sum))}]
        dict set $name xstage 1
        dict set $name follower 1
    }
    return [list $one $two]
}

# Output paths of the three gains: conveyor and port
proc ::study::paths {connection} {
    if {$connection eq "zplus"} {
        return {g1 {cccii1 zp2} g2 {cccii2 zp1} g3 {cccii2 zp2}}
    }
    return {g1 {cccii1 zn1} g2 {cccii2 zp} g3 {cccii2 zn1}}
}

# One variant. Options: connection (zminus, the paper's, or zplus) and rz
# (none, {ideal OHMS} or {res_high_po W L}).
proc ::study::variant {name candidate bodies gains turn loop io1 io2 {extra {}} {options {}}} {
    variable variants
    variable mirrors
    set options [dict merge {connection zminus rz {}} $options]
    lassign [units {*}$gains $turn [dict get $options connection]] units1 units2
    set common [dict merge $mirrors $loop [list bodies $bodies] $extra]
    set one [dict merge $common [list io $io1 units $units1]]
    set two [dict merge $common [list dac [list a 3 unit [expr {$io2 / 11.0}]] units $units2]]
    dict set variants $name [dict merge [dict create candidate $candidate gains $gains cccii1 $one cccii2 $two] $options]
}

# Whether a variant has a lead resistor Rz
proc ::study::has_rz {variant} {
    return [expr {[llength [dict get $variant rz]] > 0}]
}

# A copy of a variant with some entries changed, each a key path and a
# value, and the change in words for the tables
proc ::study::derive {name base changes {about ""}} {
    variable variants
    variable descriptions
    set variant [dict get $variants $base]
    foreach {path value} $changes {
        dict set variant {*}$path $value
    }
    dict set variants $name $variant
    dict set descriptions $name [list $base $about]
}

# Candidate 1 as first sized: n half in moderate inversion, bodies at sources
::study::variant 1a 1 {source source} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 8}} 4e-6 4.5e-6
# Candidate 1 with both halves in forward-biased wells, in three gain settings
::study::variant 1f 1 {forward forward} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6
::study::variant 1f-paper 1 {forward forward} {1 1 2} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6
::study::variant 1f-turn4 1 {forward forward} {0.25 0.5 4} 0.25 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6
# Candidate 2: follower-driven gates
::study::variant 2 2 {source source} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 8}} 4e-6 4.5e-6 {pdriver {5 0.15 4} ndriver {3 0.5 1}}
# 1f with CCCII1's p cascodes wider than their bias replica, so its z-
# outputs carry more current before they clip; four times is the chosen
# design. 1f-turnwide widens only the cascodes of the turns and z- sources.
foreach {name width} {1f-wide2 8 1f-wide3 12 1f-wide 16} {
    ::study::variant $name 1 {forward forward} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6
    dict set ::study::variants $name cccii1 pcascode [list $width 0.5 1]
}
::study::variant 1f-turnwide 1 {forward forward} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6
dict set ::study::variants 1f-turnwide cccii1 turn_cascode {16 0.5 1}

# Second pass: the z+ connection of 1f-wide, then one change at a time. The
# first five reproduce the runs that started the second pass.
::study::variant z 1 {forward forward} {0.25 0.5 4} 0.5 {nloop {3 0.5 1} ploop {6.25 0.15 16}} 4e-6 4.5e-6 {} {connection zplus}
dict set ::study::variants z cccii1 pcascode {16 0.5 1}
dict set ::study::descriptions z {1f-wide "z+ connection: CCCII1 feeds cap from a z+ output of g1, CCCII2 feeds iin from a z+ output of g3 and has no z- output"}
::study::derive z-rz700 z {rz {ideal 700}} "ideal 700 Ω in series with C"
::study::derive z-rz700-ideal z-rz700 {{cccii2 ideal_branch} 1} "CCCII2's input-branch source and sink as ideal equal sources"
::study::derive z-q4 z [list {cccii2 units xstage} 4 {cccii2 units follower} 4 {cccii2 ploop} {6.25 0.15 4} \
    {cccii2 dac unit} [expr {4.5e-6 / 44}]] "CCCII2's input branch at Iq/4: M3 four times M1, M2 a quarter of M4"
::study::derive z-po z {rz {res_high_po 1 1}} "Rz as res_high_po w = 1, l = 1"
::study::derive z-turn z {{cccii2 units zn} 8 {cccii2 units turn} 4} "CCCII2 drawn with its turn and a z- output of g3 into vcm"
::study::derive z-long z {{cccii2 source} {20 4 5} {cccii2 sink} {12.5 4 4}} "CCCII2's source and sink long, pfet 100/4 and nfet 50/4"

# Y input conductance of CCCII2
::study::derive y-q4n z-q4 {{cccii2 nloop} {0.75 0.5 1}} "M1 a quarter of M3 instead, so the n half keeps the density of z"
::study::derive y-q4n-long y-q4n {{cccii2 source} {4 1 2} {cccii2 sink} {4 1 1}} "source and sink at L = 1"
::study::derive y-rz y-q4n {rz {res_high_po 1.41 1.8}} "Rz as res_high_po w = 1.41, l = 1.8"

# Follower-loop damping with the drawn Rz
foreach count {2 4 8} {
    ::study::derive y-cc$count y-rz [list {cccii1 compensation} [list 3 2 $count] {cccii2 compensation} [list 3 2 $count]] \
        "gate capacitor on d3 $count times wider"
}
::study::derive y-rc2 y-cc2 {{cccii1 damping} {0.35 4} {cccii2 damping} {0.35 4}} "res_high_po 0.35/4 in series with the gate capacitor"
::study::derive y-rc4 y-cc4 {{cccii1 damping} {0.35 2} {cccii2 damping} {0.35 2}} "res_high_po 0.35/2 in series with the gate capacitor"
::study::derive y-bypass y-rz {bypass 0.15} "15% of C on node cap directly, the rest behind Rz"

# Mirrors and loop halves, for lag, THD and Iq/IO
foreach conveyor {cccii1 cccii2} {
    lappend small_mirror [list $conveyor pmirror] {2 0.25 1}
}
::study::derive m-pm y-rz $small_mirror "p mirror units 2/0.25"
::study::derive m-nm m-pm {{cccii1 nmirror} {1 0.25 1} {cccii2 nmirror} {1 0.25 1}} "n mirror units 1/0.25"
foreach length {0.25 0.35} {
    ::study::derive m-p[string map {0. ""} $length] m-pm [list {cccii1 ploop} [list 6.25 $length 16] {cccii2 ploop} [list 6.25 $length 4]] \
        "p halves at L = $length"
}
foreach {tag width} {05 0.5 1 1 15 1.5} {
    ::study::derive m-n$tag m-p25 [list {cccii2 nloop} [list $width 0.5 1] {cccii1 nloop} [list [expr {4 * $width}] 0.5 1]] \
        "n fingers $width um wide"
}
::study::derive m-pm05 m-n1 {{cccii1 pmirror} {2 0.5 1} {cccii2 pmirror} {2 0.5 1}} "p mirror units 2/0.5"
::study::derive m-p20 m-pm05 {{cccii1 ploop} {6.25 0.2 16} {cccii2 ploop} {6.25 0.2 4}} "p halves at L = 0.2"
::study::derive m-m4 m-p20 {{cccii2 ploop} {6.25 0.2 2}} "CCCII2's p half at half width"
::study::derive m-cc2 m-m4 {{cccii1 compensation} {3 2 2}} "CCCII1's gate capacitor on d3 twice as wide"
::study::derive m-cc2two m-m4 {{cccii2 compensation} {3 2 2}} "CCCII2's gate capacitor on d3 twice as wide"
::study::derive m-rc m-cc2 {{cccii2 compensation} {3 2 2} {cccii1 damping} {0.35 4} {cccii2 damping} {0.35 4}} \
    "both gate capacitors twice as wide, each behind res_high_po 0.35/4"

# Bias replicas and the cascodes that keep the loop out of its latch
::study::derive b-replicas m-m4 {{cccii1 replica_share} 0.5 {cccii2 replica_share} 0.5 {cccii1 cascode_share} 0.25
    {cccii2 cascode_share} 0.25 {cccii1 sink} {2 0.5 2} {cccii2 sink} {2 0.5 2}} \
    "source and sink replicas at half, cascode replicas at a quarter of their current"
::study::derive b-cascode b-replicas {{cccii1 pcascode} {4 0.5 1}} "CCCII1's p cascodes as wide as the replica"
::study::derive b-zp1 b-cascode {{cccii2 cascodes} {zp1 {4 2}}} "CCCII2's g2 output with n cascodes half as wide"
foreach width {8 12} {
    ::study::derive b-zp2-$width b-cascode [list {cccii1 cascodes} [list zp2 [list $width 4]]] "CCCII1's g1 output with p cascodes $width um wide"
}

# CCCII1's input branch at Iq/4 as well: the chosen variant
::study::derive s b-zp2-12 [list {cccii1 units xstage} 4 {cccii1 units follower} 4 {cccii1 nloop} {1 0.5 1} \
    {cccii1 ploop} {6.25 0.2 4} {cccii1 io} 1e-6] "CCCII1's input branch at Iq/4 too"

# Attempts from the chosen variant
::study::derive s-zp2-8 s {{cccii1 cascodes} {zp2 {8 4}}} "CCCII1's g1 output with p cascodes 8 um wide"
foreach ohms {500 700 1000 1400} {
    ::study::derive s-r$ohms s [list rz [list ideal $ohms]] "ideal Rz of $ohms Ω"
}
::study::derive s-po22 s {rz {res_high_po 1.41 2.2}} "Rz as res_high_po w = 1.41, l = 2.2"
::study::derive s-follower s {{cccii1 units follower} 2 {cccii2 units follower} 2} "followers at half their current"
::study::derive s-turn s {{cccii1 units turn} 4} "CCCII1's turn at 1:1"
::study::derive s-q8 s [list {cccii2 units xstage} 8 {cccii2 units follower} 8 {cccii2 nloop} {0.5 0.5 1} \
    {cccii2 ploop} {6.25 0.2 1} {cccii2 dac unit} [expr {4.5e-6 / 88}]] "CCCII2's input branch at Iq/8"
::study::derive s-g2 s [list gains {0.25 1 8} {cccii2 units zp1} 2 {cccii2 units zp2} 16 \
    {cccii2 dac unit} [expr {4.5e-6 / 88}] {cccii2 nloop} {0.5 0.5 1} {cccii2 ploop} {6.25 0.2 1} \
    {cccii2 pmirror} {1 0.5 1} {cccii2 nmirror} {1 0.5 1}] "g2 = 1 and g3 = 8 with CCCII2 at half its current"

# Cell pass: the loop lag on the extracted cells. t-lean takes the cheap
# steps (narrower p halves, half the gate capacitor on d3, CCCII2's mirror
# units 1.4/0.35), t doubles IO1 as well with the follower current kept.
::study::derive t-lean s {{cccii1 ploop} {6.25 0.2 1} {cccii2 ploop} {6.25 0.2 1}
    {cccii1 compensation} {3 1 1} {cccii2 compensation} {3 1 1}
    {cccii2 pmirror} {1.4 0.35 1} {cccii2 nmirror} {1.4 0.35 1}} \
    "p halves a quarter and half as wide, gate capacitor on d3 half, CCCII2's mirror units 1.4/0.35"
::study::derive t t-lean {{cccii1 io} 2e-6 {cccii1 units follower} 2 rz {res_high_po 2.85 0.5}} \
    "IO1 doubled with the follower current kept, Rz as res_high_po w = 2.85, l = 0.5"
::study::derive t-r1 t {rz {res_high_po 1.41 0.5}} "Rz as res_high_po w = 1.41, l = 0.5"
::study::derive u t {{cccii2 ploop} {6.25 0.2 2}} "CCCII2's p half back at the width of s, for its Y conductance and headroom"
::study::derive u-io25 u {{cccii1 io} 2.5e-6} "IO1 at 2.5 uA"
::study::derive u-r2 u {rz {res_high_po 2.85 1.8}} "Rz as res_high_po w = 2.85, l = 1.8"

# Loop lag on the extracted cells, second step: smaller mirror units and
# shorter cascodes in both conveyors, and IO1 a tenth higher, which also
# keeps the loop out of its latch without CCCII1's wide g1 cascodes
::study::derive v u-r2 {{cccii1 pmirror} {1.4 0.35 1} {cccii1 nmirror} {1.4 0.35 1}
    {cccii1 pcascode} {4 0.35 1} {cccii1 ncascode} {4 0.35 1} {cccii2 pcascode} {4 0.35 1} {cccii2 ncascode} {4 0.35 1}
    {cccii1 io} 2.2e-6 {cccii1 cascodes} {}} \
    "mirror units 1.4/0.35 and cascodes at L = 0.35 in both, IO1 2.2 uA, CCCII1's g1 cascodes as wide as the others"
::study::derive w v {{cccii1 compensation} {3 1 0} {cccii2 compensation} {3 1 0}} "no gate capacitor on d3 in either conveyor"
::study::derive w2 w {{cccii1 io} 2e-6} "IO1 back at 2 uA: the extracted loop keeps the response up to 1 GHz below 0.8 dB and no latch"
