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
set figures [dict create]
foreach corner $corners {
    if {[catch {exec signoff sim signoff/phaser.toml conveyor --corner $corner 2>@1} output]} {
        puts stderr "characterise: signoff sim failed at $corner"
        puts stderr $output
        exit 1
    }
    set channel [open build/characterise/$corner.txt w]
    puts $channel $output
    close $channel
    if {[string match "*chematic*" [lindex [split [string trim $output] \n] end]]} {
        puts stderr "characterise: the run at $corner used the schematic, not the extracted cells"
        exit 1
    }
    if {[catch {dict set figures $corner [wigwag::figures::parse $output conveyor $corner $names]} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}

interp alias {} row {} ::wigwag::doc::row
set out [list "Tables written by characterise/conveyor.tcl (make characterise) from \`signoff sim signoff/phaser.toml conveyor --corner CORNER\` on the extracted cells; outputs in build/characterise." ""]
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

if {[catch {wigwag::doc::splice doc/conveyor.md $out} message]} {
    puts stderr "characterise: $message"
    exit 1
}
puts "characterise: tables written to doc/conveyor.md"
