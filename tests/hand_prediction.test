package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design hand_prediction.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::prediction
set data {bias {a 2 unit 1e-7}}
set points {0 20000.0 8 5000.0 15 3000.0}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

test rx2-measured {the measured codes come back exactly} {
    lmap code {0 8 15} {rx2 $::points $::data $code}
} {20000.0 5000.0 3000.0}

test rx2-power {between codes Rx2 follows IO2 as the power law through both neighbours} {
    # IO2 is 2, 6 and 10 units at codes 0, 4 and 8; the exponent is log(4)/log(5)
    set expected [expr {20000.0 * 3.0 ** (-log(4.0) / log(5.0))}]
    near [rx2 $::points $::data 4] $expected 1e-12
} 1

test rx2-falling {Rx2 falls at every step of the code, on either side of code 8} {
    set values [lmap code {0 1 7 8 9 14 15} {rx2 $::points $::data $code}]
    set falling 1
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b >= $a} {set falling 0}
    }
    set falling
} 1

test committed-file {the committed prediction holds all 16 codes of every lock corner} {
    set table [::wigwag::prediction::read_file [file join $::root design prediction.csv]]
    lmap corner {tt slow_cold fast_hot} {dict size [dict get $table $corner]}
} {16 16 16}

test committed-formula {the committed f0 at tt, code 8, is alpha2 beta2 g2 / (2 pi Rx2 C) of its own row} {
    set channel [open [file join $::root design prediction.csv]]
    set text [read $channel]
    close $channel
    regexp -line {^tt,8,([^,]+),([^,]+),([^,]+),([^,]+)$} $text -> io2 rx2 farads f0
    set scale [expr {[dict get $::gains tt alpha] * [dict get $::gains tt beta]}]
    near $f0 [expr {$scale * 0.5 / (2 * acos(-1) * $rx2 * $farads)}] 1e-4
} 1

cleanupTests
