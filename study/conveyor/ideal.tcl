# Reference loop with a behavioural X stage: tclsh study/conveyor/ideal.tcl
# A matched sinh law (both halves at 1/UT) and, as an example of unequal
# halves, slopes of 28 and 18 per volt, in the allpass loop with ideal mirrors,
# for THD against g3 Iq2.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
set build [file join $root build study conveyor ideal]
file mkdir $build

proc thd_of {law iq g1 g2 g3 peak} {
    global build
    set f0 2e6
    switch -- $law {
        sinh {
            set up [expr {1 / 0.0259}]
            set down $up
        }
        mixed {
            set up 18.0
            set down 28.0
        }
        default {error "ideal: unknown law $law"}
    }
    set rx2 [expr {1.0 / ($iq * ($up + $down))}]
    set c [expr {$g2 / (2 * acos(-1) * $f0 * $rx2)}]
    set law "$iq*(exp($up*(v(vcm)-v(cap)))-exp(-$down*(v(vcm)-v(cap))))"
    set period [expr {1.0 / $f0}]
    set name [string map {. p} "${iq}_${g1}_${g2}_${g3}_$up"]
    set folder [file join $build $name]
    file mkdir $folder
    set deck [join [list "* ideal allpass loop, $law" \
        "vcm vcm 0 0.95" "vsx1 iin vcm 0" "c1 cap 0 $c" \
        "bx2 vcm 0 i=$law" "bzp cap 0 i=$g2*($law)" "bzn 0 iin i=$g3*($law)" "bz1 0 cap i=$g1*i(vsx1)" \
        "iin 0 iin dc 0 sin(0 $peak $f0)" ".ic v(cap)=0.95" \
        .control set\ wr_singlescale set\ wr_vecnames \
        "tran [expr {$period / 400}] [expr {16 * $period}] [expr {12 * $period}] [expr {$period / 400}]" \
        linearize "wrdata data.txt i(vsx1)" .endc .end] \n]
    set channel [open [file join $folder deck.cir] w]
    puts $channel $deck
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.cir > run.log 2>&1"
    set data [wigwag::measure::read_table [file join $folder data.txt]]
    set wave [wigwag::measure::last_periods [dict get $data time] [dict get $data i(vsx1)] $f0 4]
    return [wigwag::measure::thd $wave 4]
}

set channel [open [file join $build results] w]
foreach law {sinh mixed} {
    foreach gains {{1 1 2} {0.25 0.5 4} {0.25 1 8}} {
        foreach iq {2e-6 3e-6 4.5e-6 6e-6} {
            puts $channel [list $law $gains $iq [thd_of $law $iq {*}$gains 10e-6]]
        }
    }
}
close $channel
puts "ideal: results in [file join $build results]"
