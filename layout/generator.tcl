# Row layout of a SKY130 MOS subcircuit, drawn and routed in Magic

namespace eval layout {
    # Internal units per micron with the kit's magicrc
    variable scale 200

    # Rules in microns, beyond what the kit's generators keep themselves.
    # Magic's deck draws a via as its cut with the least metal around it, so
    # the via sizes and covers below are measured from that box.
    variable rules [dict create]
    dict set rules device_gap   0.28  ;# diff/tap.3 diffusion spacing, as the kit's diff_spacing
    dict set rules ring_x       0.34  ;# diff/tap.3 diffusion to tap, as the kit's tap ring beside a device
    dict set rules ring_y       0.26  ;# poly.5 poly to tap, as the kit's tap ring above and below a device
    dict set rules tap_half     0.085 ;# licon.1 contact, half the kit's tap ring
    dict set rules nwell_ring   0.265 ;# diff/tap.10 n-well over n-tap, as in the kit's nwell_draw
    dict set rules iso_gap      0.2   ;# diff/tap.11 p-tap to n-well
    dict set rules wall         0.84  ;# nwell.1 n-well width
    dict set rules dnwell_in    1.03  ;# nwell.6 deep n-well around the n-well hole
    dict set rules dnwell_out   0.4   ;# nwell.5 n-well around deep n-well
    dict set rules dnwell_tap   0.03  ;# tap ring centre line of the kit's deep_nwell_draw
    dict set rules via          0.26  ;# via.1a and via.4a, Magic's via1
    dict set rules via_gap      0.06  ;# via.2 via1 spacing
    dict set rules vertical     0.26  ;# met1.1, as wide as via1
    dict set rules pad          0.32  ;# via.5a metal1 end cover of via1
    dict set rules space        0.14  ;# met1.2 and met2.2 metal spacing
    dict set rules track_end    0.05  ;# met2.5 metal2 end cover of via1
    dict set rules mcon_end     0.06  ;# met1.5 metal1 end cover of mcon
    dict set rules pin_overlap  0.26  ;# metal1 onto a stripe, one via long
    dict set rules far_feed     2.0   ;# feedthrough distance that adds a slot
    dict set rules res_gap      0.48  ;# poly.9 poly resistor spacing, as the kit's res_spacing
    dict set rules res_ring     0.48  ;# poly.9 poly resistor to tap
    dict set rules via2         0.28  ;# via2.1a and via2.4, Magic's via2
    dict set rules via2_end     0.045 ;# via2.4a metal2 end cover of via2
    dict set rules via2_cover   0.025 ;# met3.4 metal3 cover of via2
    dict set rules mim_via      0.1   ;# capm.8 MiM cap to via2
    dict set rules mim_space    1.34  ;# capm.11 MiM cap to other metal3
    dict set rules wide_space   0.4   ;# met3.3d and met4.5b wide metal spacing
    dict set rules stack        1.0   ;# via stack pad, two by two cuts
    dict set rules via3         0.32  ;# via3.1 and via3.4, Magic's via3
    dict set rules stack_pitch  0.5   ;# cut pitch in the via stack, past via.2, via2.2 and via3.2

    # Outer edge to outer edge of two well groups, in microns. The outer
    # edge of an iso group is its n-well ring, 0.4 um beyond the deep n-well.
    variable well_gaps [dict create]
    dict set well_gaps sub,sub    0.3  ;# diff/tap.3 tap spacing
    dict set well_gaps sub,well   0.3  ;# diff/tap.11 p-tap to n-well
    dict set well_gaps iso,sub    0.3  ;# diff/tap.11 p-tap to n-well
    dict set well_gaps well,well  1.27 ;# nwell.2a n-well spacing
    dict set well_gaps iso,well   4.1  ;# nwell.7 deep n-well to n-well
    dict set well_gaps iso,iso    5.5  ;# dnwell.3 deep n-well spacing
}

proc layout::um {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc layout::rule {name} {
    variable rules
    return [um [dict get $rules $name]]
}

proc layout::fail {message} {
    error "layout: $message"
}

# Least distance between two metal1 verticals of different nets side by
# side, where either may widen to its via pad
proc layout::pitch {} {
    return [expr {([rule pad] + [rule vertical]) / 2 + [rule space]}]
}

# Boxes are {x1 y1 x2 y2} in internal units

proc layout::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc layout::move {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc layout::union {boxes} {
    set result {}
    foreach box $boxes {
        if {$result eq ""} {
            set result $box
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $box left bottom right top
        set result [list [expr {min($x1, $left)}] [expr {min($y1, $bottom)}] \
            [expr {max($x2, $right)}] [expr {max($y2, $top)}]]
    }
    return $result
}

proc layout::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc layout::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc layout::mean {values} {
    return [expr {round([tcl::mathop::+ {*}$values] / double([llength $values]))}]
}

# The four jobs of the generator
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] router.tcl]
source [file join [file dirname [info script]] drawing.tcl]
