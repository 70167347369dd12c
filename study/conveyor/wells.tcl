# Threshold shift of the loop devices under forward well bias: tclsh study/conveyor/wells.tcl
# Diode-connected loop devices at 4.5 uA with the source at vcm and the well
# forward biased by 0, 0.2 and 0.3 V; the well current is the junction leakage.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
set build [file join $root build study conveyor wells]
file mkdir $build
set corners [wigwag::corners::read [file join $root signoff phaser.limits.toml]]

set channel [open [file join $build results] w]
foreach corner [dict keys $corners] {
    set lines [list "* loop devices under forward well bias, $corner" [wigwag::corners::header [dict get $corners $corner]] "vs s 0 {vcm}"]
    set prints {}
    set index 0
    foreach {type w l bias} {n 3 0.5 0 n 3 0.5 0.2 n 3 0.5 0.3 p 100 0.15 0 p 100 0.15 0.2 p 100 0.15 0.3} {
        incr index
        if {$type eq "n"} {
            lappend lines "vb$index b$index s $bias" "i$index 0 d$index 4.5u" "x$index d$index d$index s b$index sky130_fd_pr__nfet_01v8 w=$w l=$l"
            set model @m.x$index.msky130_fd_pr__nfet_01v8
        } else {
            lappend lines "vb$index s b$index $bias" "i$index d$index 0 4.5u" "x$index d$index d$index s b$index sky130_fd_pr__pfet_01v8 w=$w l=$l"
            set model @m.x$index.msky130_fd_pr__pfet_01v8
        }
        lappend prints "$model\[vgs\]" "i(vb$index)"
        set labels($index) [list $type $w $l $bias]
    }
    lappend lines .control op "print [join $prints]" .endc .end
    set folder [file join $build $corner]
    file mkdir $folder
    set deck [open [file join $folder deck.cir] w]
    puts $deck [join $lines \n]
    close $deck
    set output [exec sh -c "cd '$folder' && ngspice -b deck.cir 2>&1"]
    for {set item 1} {$item <= $index} {incr item} {
        set model [expr {[lindex $labels($item) 0] eq "n" ? "nfet" : "pfet"}]
        if {![regexp -line "^@m\\.x$item\\.msky130_fd_pr__${model}_01v8\\\[vgs\\\] = (\\S+)" $output -> vgs] ||
            ![regexp -line "^i\\(vb$item\\) = (\\S+)" $output -> current]} {
            error "wells: $corner printed no figures for device $item"
        }
        puts $channel [list $corner {*}$labels($item) $vgs [expr {abs($current)}]]
    }
}
close $channel
puts "wells: results in [file join $build results]"
