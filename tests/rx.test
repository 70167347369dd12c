package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
cd $root

# Rx of CCCII2 from the conveyor bench against the hand value from its
# operating point. The loop wells sit at a fixed voltage, so the source of each
# X device sees gm + gmbs + gds; 1/(gm3 + gm4) alone reads about 30% high.
proc hand_check {corner} {
    foreach path {build/netlist/cccii1.spice build/netlist/cccii2.spice build/benches/tb_cccii.spice} {
        if {![file readable $path]} {
            error "rx: $path is missing; run make views first"
        }
    }
    set channel [open build/benches/tb_cccii.spice]
    set bench [read $channel]
    close $channel
    set start [string first .control $bench]
    if {$start < 0} {
        error "rx: the bench has no control section"
    }
    set m3 @m.xx2.xm3.msky130_fd_pr__nfet_01v8
    set m4 @m.xx2.xm4.msky130_fd_pr__pfet_01v8
    set control [list .control op \
        "print $m3\[gm\] $m3\[gmbs\] $m3\[gds\] $m4\[gm\] $m4\[gmbs\] $m4\[gds\]" \
        "ac lin 1 1e3 1e3" "let rx = real(v(x2))" "print rx" .endc .end]
    set lines [list "* rx hand check" [wigwag::corners::header [dict get [wigwag::corners::read signoff/phaser.limits.toml] $corner]]]
    foreach path {build/netlist/cccii1.spice build/netlist/cccii2.spice} {
        set channel [open $path]
        lappend lines [read $channel]
        close $channel
    }
    lappend lines [string range $bench 0 [expr {$start - 1}]] {*}$control
    set folder [file join [temporaryDirectory] rx_$corner]
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b deck.cir 2>&1"]
    file delete -force $folder
    set values {}
    foreach name [list $m3\[gm\] $m3\[gmbs\] $m3\[gds\] $m4\[gm\] $m4\[gmbs\] $m4\[gds\] rx] {
        set pattern "^[string map {[ \\[ ] \\] . \\.} $name] = (\\S+)"
        if {![regexp -line $pattern $output -> value]} {
            error "rx: ngspice printed no $name"
        }
        lappend values $value
    }
    lassign $values gm3 gmb3 gds3 gm4 gmb4 gds4 rx
    return [list $rx [expr {1.0 / ($gm3 + $gmb3 + $gds3 + $gm4 + $gmb4 + $gds4)}] [expr {1.0 / ($gm3 + $gm4)}]]
}

foreach corner {tt slow_cold fast_hot} {
    test rx-hand-$corner "Rx of CCCII2 lies within 10% of the hand value at $corner" -body {
        lassign [hand_check $corner] measured hand plain
        puts "rx $corner: measured [format %.0f $measured] ohm, 1/(gm+gmbs+gds) [format %.0f $hand] ohm, 1/(gm3+gm4) [format %.0f $plain] ohm"
        expr {abs($measured / $hand - 1) < 0.10}
    } -result 1
}

cleanupTests
