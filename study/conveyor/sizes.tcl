# Size sets of the study variants

namespace eval ::study {
    variable variants [dict create]
}

# Output mirrors shared by every variant: finger width and length in um,
# fingers per unit, as drawn
set ::study::mirrors {
    pmirror {4 0.5 1} pcascode {4 0.5 1} nmirror {2 0.5 1} ncascode {4 0.5 1}
    follower {5 0.15 8} source {4 0.5 2} sink {4 0.5 1} cascode_drop 0.22 replica {4 0.5} forward 0.3 compensation {3 2 1}
}

# Mirror units of both conveyors for the gains g1 g2 g3 and a turn share
# (turn units over the units of both z- outputs)
proc ::study::units {g1 g2 g3 turn} {
    set one [dict create input 4 zp 4 zn1 [expr {round(4 * $g1)}] zn2 4]
    set two [dict create input 2 zp [expr {round(2 * $g2)}] zn1 [expr {round($g3)}] zn2 [expr {round($g3)}]]
    if {abs(4 * $g1 - round(4 * $g1)) > 1e-9 || abs(2 * $g2 - round(2 * $g2)) > 1e-9 || $g3 != round($g3)} {
        error "study: gains $g1 $g2 $g3 need other input units"
    }
    foreach name {one two} {
        set sum [expr {[dict get [set $name] zn1] + [dict get [set $name] zn2]}]
        dict set $name turn [expr {max(1, round($turn * $sum))}]
        dict set $name xstage 1
        dict set $name follower 1
    }
    return [list $one $two]
}

proc ::study::variant {name candidate bodies gains turn loop io1 io2 {extra {}}} {
    variable variants
    variable mirrors
    lassign [units {*}$gains $turn] units1 units2
    set common [dict merge $mirrors $loop [list bodies $bodies] $extra]
    set one [dict merge $common [list io $io1 units $units1]]
    set two [dict merge $common [list dac [list a 3 unit [expr {$io2 / 11.0}]] units $units2]]
    dict set variants $name [dict create candidate $candidate gains $gains cccii1 $one cccii2 $two]
}

# Candidate 1 as planned: n half in moderate inversion, bodies at sources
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
