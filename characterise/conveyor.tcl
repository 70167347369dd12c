# Conveyor bench on the extracted cells at every corner; rewrites the tables of doc/conveyor.md
# tclsh characterise/conveyor.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::figures
package require wigwag::doc
package require wigwag::hf

set corners [dict keys [wigwag::corners::read signoff/phaser.limits.toml]]
set gains {c1 {alpha1 alpha2 gamma} c2 {alpha1 alpha2}}
set names {}
dict for {cell outputs} $gains {
    lappend names ${cell}_rx_low_ohm ${cell}_rx_ohm ${cell}_rx_high_ohm ${cell}_beta
    foreach output $outputs {
        lappend names ${cell}_$output
    }
}
set loop_names {cap_offset_mv iin_offset_mv hf_peak_db_0 hf_peak_mhz_0 hf_peak_db_8 hf_peak_mhz_8 hf_peak_db_15 hf_peak_mhz_15 hf_peak_db}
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
    dict set recovery $corner [measure loop $corner $loop_names]
}

interp alias {} row {} ::wigwag::doc::row
set out [list "Tables written by characterise/conveyor.tcl (make characterise) from \`signoff sim signoff/phaser.toml BENCH --corner CORNER\` on the extracted cells; outputs in build/characterise." ""]
set headings {alpha1 "α, zp1" alpha2 "α, zp2" gamma "γ, zn"}
foreach cell {c1 c2} title {"CCCII1 (IO1 fixed)" "CCCII2 (IO2 at codes 0, 8 and 15)"} {
    set outputs [dict get $gains $cell]
    lappend out "### $title" ""
    lappend out [row [concat {corner "Rx, low bias (kΩ)" "Rx, design bias (kΩ)" "Rx, high bias (kΩ)"} [lmap output $outputs {dict get $headings $output}] β]]
    lappend out [row [lrepeat [expr {[llength $outputs] + 5}] ---]]
    foreach corner $corners {
        set values [dict get $figures $corner]
        set cells [list $corner]
        foreach name {rx_low_ohm rx_ohm rx_high_ohm} {
            lappend cells [format %.2f [expr {[dict get $values ${cell}_$name] / 1e3}]]
        }
        foreach name [concat $outputs beta] {
            lappend cells [format %.4f [dict get $values ${cell}_$name]]
        }
        lappend out [row $cells]
    }
    lappend out ""
}

lappend out "### Both conveyors in the allpass loop (bench loop)" ""
lappend out "Largest response of ix1 to iin from 30 MHz to 1 GHz at each code, with its frequency, and the largest distance from vcm 20 us after node cap is released from either rail, over codes 0, 8 and 15." ""
lappend out [row {corner "code 0 (dB at MHz)" "code 8" "code 15" "node cap (mV)" "node iin (mV)"}]
lappend out [row [lrepeat 6 ---]]
foreach corner $corners {
    set values [dict get $recovery $corner]
    set cells [list $corner]
    foreach code {0 8 15} {
        lappend cells [format "%.2f at %.0f" [dict get $values hf_peak_db_$code] [dict get $values hf_peak_mhz_$code]]
    }
    lappend cells [format %.1f [dict get $values cap_offset_mv]] [format %.1f [dict get $values iin_offset_mv]]
    lappend out [row $cells]
}
set worst [::wigwag::measure::greatest [concat {*}[lmap corner $corners {list $corner [dict get $recovery $corner hf_peak_db]}]]]
lappend out "" "The worst response is [format %.2f [lindex $worst 1]] dB at [lindex $worst 0]." ""

if {[catch {wigwag::doc::splice doc/conveyor.md $out} message]} {
    puts stderr "characterise: $message"
    exit 1
}
puts "characterise: tables written to doc/conveyor.md"
