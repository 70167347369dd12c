# Conveyor bench on the extracted cells at every corner; rewrites the tables of doc/conveyor.md
# tclsh characterise/conveyor.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source wigwag/corners.tcl
source wigwag/figures.tcl
source wigwag/doc.tcl

set corners [dict keys [wigwag::corners::read signoff/phaser.limits.toml]]
set names {}
foreach cell {c1 c2} {
    lappend names ${cell}_rx_low_ohm ${cell}_rx_ohm ${cell}_rx_high_ohm ${cell}_alpha ${cell}_gamma1 ${cell}_gamma2 ${cell}_beta
}
file mkdir build/characterise

# One bench at one corner on the extracted cells; the figures named
proc measure {bench corner names} {
    if {[catch {exec signoff sim signoff/phaser.toml $bench --corner $corner 2>@1} output]} {
        puts stderr "characterise: signoff sim $bench failed at $corner"
        puts stderr $output
        exit 1
    }
    set channel [open build/characterise/$bench.$corner.txt w]
    puts $channel $output
    close $channel
    if {[string match "*chematic*" [lindex [split [string trim $output] \n] end]]} {
        puts stderr "characterise: the $bench run at $corner used the schematic, not the extracted cells"
        exit 1
    }
    if {[catch {wigwag::figures::parse $output $bench $corner $names} values]} {
        puts stderr "characterise: $values"
        exit 1
    }
    return $values
}

set figures [dict create]
set recovery [dict create]
foreach corner $corners {
    dict set figures $corner [measure conveyor $corner $names]
    dict set recovery $corner [measure recovery $corner {cap_offset_mv iin_offset_mv}]
}

interp alias {} row {} ::wigwag::doc::row
set out [list "Tables written by characterise/conveyor.tcl (make characterise) from \`signoff sim signoff/phaser.toml BENCH --corner CORNER\` on the extracted cells; outputs in build/characterise." ""]
foreach cell {c1 c2} title {"CCCII1 (IO1 fixed)" "CCCII2 (IO2 at codes 0, 8 and 15)"} {
    lappend out "### $title" ""
    lappend out [row {corner "Rx, low bias (kΩ)" "Rx, design bias (kΩ)" "Rx, high bias (kΩ)" α γ1 γ2 β}]
    lappend out [row [lrepeat 8 ---]]
    foreach corner $corners {
        set values [dict get $figures $corner]
        set cells [list $corner]
        foreach name {rx_low_ohm rx_ohm rx_high_ohm} {
            lappend cells [format %.2f [expr {[dict get $values ${cell}_$name] / 1e3}]]
        }
        foreach name {alpha gamma1 gamma2 beta} {
            lappend cells [format %.4f [dict get $values ${cell}_$name]]
        }
        lappend out [row $cells]
    }
    lappend out ""
}

lappend out "### Both conveyors in the allpass loop, node cap released from either rail (bench recovery)" ""
lappend out "Largest distance from vcm 20 us after release, over codes 0, 8 and 15 and both rails." ""
lappend out [row {corner "node cap (mV)" "node iin (mV)"}]
lappend out [row [lrepeat 3 ---]]
foreach corner $corners {
    set values [dict get $recovery $corner]
    lappend out [row [list $corner [format %.1f [dict get $values cap_offset_mv]] [format %.1f [dict get $values iin_offset_mv]]]]
}
lappend out ""

if {[catch {wigwag::doc::splice doc/conveyor.md $out} message]} {
    puts stderr "characterise: $message"
    exit 1
}
puts "characterise: tables written to doc/conveyor.md"
