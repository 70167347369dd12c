# Types out design/prediction.csv until the sizing tool writes it:
# f0 = alpha2 beta2 g2 / (2 pi Rx2 C) for every lock corner and code.
# tclsh design/hand_prediction.tcl [OUTPUT]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::sizes
package require wigwag::corners

# Rx2 in ohm at codes 0, 8 and 15, and alpha of the g2 output and beta at
# code 8, from the conveyor bench on the extracted cccii2
# (characterise/conveyor.tcl, signoff sim conveyor at each corner, with
# a = 2 and Iu = 112.5 nA). X2 follows Y2 by beta, which lengthens Rx2 to
# Rx2 / beta in the loop, so beta enters the formula with alpha.
set measured {
    tt        {0 26052 8 6316.5 15 4023.6}
    slow_cold {0 26893 8 6340.8 15 4061.8}
    fast_hot  {0 24014 8 6376.7 15 4167.9}
}
set gains {
    tt        {alpha 1.0022 beta 0.95942}
    slow_cold {alpha 1.0011 beta 0.93846}
    fast_hot  {alpha 0.99287 beta 0.94722}
}
# Wiring capacitance of node cap in the allpass layout, from signoff
# extract signoff/phaser.toml allpass: 253 fF to net m, beside the MIM and
# in series with the lead like C, and 200 fF to the rails and the rows
# beneath the bottom plate. Both add to C at every corner.
set plate 4.531e-13
set source_run "the CCCII2 table of Conveyor cells (characterise/conveyor.tcl, a = 2)"

# Rx2 between two measured codes, as a power of IO2 through both
proc rx2 {points data code} {
    foreach {low high} {0 8 8 15} {
        if {$code >= $low && $code <= $high} break
    }
    set io_low [::wigwag::sizes::bias_current $data $low]
    set io_high [::wigwag::sizes::bias_current $data $high]
    set io [::wigwag::sizes::bias_current $data $code]
    set exponent [expr {log([dict get $points $low] / [dict get $points $high]) / log($io_high / $io_low)}]
    return [expr {[dict get $points $low] * ($io / $io_low) ** (-$exponent)}]
}

# C of the drawn capacitor at one corner, from an AC run of the kit device
proc capacitance {corner name side} {
    set folder [file join build prediction $name]
    file mkdir $folder
    set deck [list "* cap_mim_m3_1 at $name" [::wigwag::corners::header $corner] \
        "xc top 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" "vt top 0 dc 0 ac 1" \
        .control "ac lin 1 1e6 1e6" "let farads = -imag(i(vt)) / (2 * pi * 1e6)" "print farads" .endc .end]
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    close $channel
    set log [exec sh -c "cd $folder && ngspice -b deck.cir 2>&1"]
    if {![regexp -line {^farads = (\S+)} $log -> farads] || ![::wigwag::finite $farads]} {
        error "hand_prediction: no capacitance from the run in $folder"
    }
    return $farads
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set output [expr {$argc > 0 ? [lindex $argv 0] : "design/prediction.csv"}]
    ::wigwag::sizes::use design/sizes.tcl cccii2
    set data [::wigwag::sizes::get cccii2]
    set gain [::wigwag::sizes::gain cccii2 zp1]
    set side [::wigwag::sizes::capacitor_side]
    set corners [::wigwag::corners::read signoff/phaser.limits.toml]
    set pi [expr {acos(-1)}]

    set lines [list \
        "# Hand calculation, not the sizing tool: predicted f0 = alpha2 beta2 g2 / (2 pi Rx2 C), the formula of Allpass core, section Prediction, with the conveyor's own gains, g2 = $gain." \
        "# Rx2 at codes 0, 8 and 15, alpha2 and beta2 at code 8 from $source_run; Rx2 between codes as a power of IO2." \
        "# C of the drawn cap_mim_m3_1 ($side um square) from an AC run at each corner's passives, plus [format %.0f [expr {$plate * 1e15}]] fF of wiring on node cap from signoff extract of the allpass layout." \
        "# Typed out by tclsh design/hand_prediction.tcl." \
        "corner,code,io2_a,rx2_ohm,capacitance_f,f0_hz"]
    foreach name [dict keys $corners] {
        if {![dict exists $measured $name] || ![dict exists $gains $name]} {
            error "hand_prediction: no Rx2 or gains for corner $name"
        }
        set farads [expr {[capacitance [dict get $corners $name] $name $side] + $plate}]
        for {set code 0} {$code <= 15} {incr code} {
            set rx [rx2 [dict get $measured $name] $data $code]
            set scale [expr {[dict get $gains $name alpha] * [dict get $gains $name beta]}]
            set f0 [expr {$scale * $gain / (2 * $pi * $rx * $farads)}]
            lappend lines [format "%s,%d,%.5g,%.5g,%.5g,%.5g" $name $code \
                [::wigwag::sizes::bias_current $data $code] $rx $farads $f0]
        }
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}
