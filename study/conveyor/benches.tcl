# Study decks: the allpass loop and the lone conveyor

namespace eval ::study {
    variable nodesets [dict create]
    variable pdevice sky130_fd_pr__pfet_01v8
    variable ndevice sky130_fd_pr__nfet_01v8
}

# Bias current of a conveyor at a DAC code: IO2 = (a + code) * Iu for the
# tuning conveyor, a fixed IO for the input one
proc ::study::bias_current {sizes code} {
    if {[dict exists $sizes dac]} {
        set a [dict get $sizes dac a]
        set unit [dict get $sizes dac unit]
        return [expr {($a + $code) * $unit}]
    }
    return [dict get $sizes io]
}

# Current of one output unit: the X-stage quiescent over the mirror input units
proc ::study::unit_current {sizes current} {
    set units [dict get $sizes units]
    return [expr {$current * [dict get $units xstage] / [dict get $units input]}]
}

# Ideal references and the replica devices that turn them into the bias
# voltages of one conveyor; tag names its nets
proc ::study::bias {tag sizes current} {
    return [::wigwag::sizes::replicas $tag $current [unit_current $sizes $current] [dict get $sizes cascode_drop] \
        [finger [dict get $sizes source]] [finger [dict get $sizes sink]] [dict get $sizes replica]]
}

# Instance line of a conveyor; terminals in port order y x zp zn1 zn2
proc ::study::instance {name cell sizes terminals tag} {
    set nets [concat $terminals vddc 0 bp$tag bn$tag vcp$tag vcn$tag]
    foreach port [body_ports [dict get $sizes bodies]] {
        lappend nets [dict get {w vcm wn vwn wp vwp} $port]
    }
    return "$name $nets $cell"
}

# Grounded MIM capacitor of a value at nominal density, square
proc ::study::capacitor {node farads} {
    set side [expr {sqrt($farads / 2e-15) - 0.15}]
    return "xcap $node 0 sky130_fd_pr__cap_mim_m3_1 w=[format %.3f $side] l=[format %.3f $side]"
}

# The allpass loop with both conveyors of one candidate. The input is a
# current into iin; ix1 is sensed by vsx1 between iin and X1.
# Forward well bias around vcm, ideal in the study
proc ::study::wells {sizes} {
    set forward [dict get $sizes forward]
    return [list "vwn vwn vcm $forward" "vwp vcm vwp $forward"]
}

proc ::study::loop_deck {title header candidate sizes1 sizes2 farads code control} {
    set io1 [bias_current $sizes1 $code]
    set io2 [bias_current $sizes2 $code]
    set lines [list "* $title" $header]
    lappend lines [subcircuit cccii1 $candidate $sizes1]
    lappend lines [subcircuit cccii2 $candidate $sizes2]
    lappend lines "vdd vdd 0 {vdd}" "vdc vdd vddc 0" "vcm vcm 0 {vcm}"
    lappend lines {*}[wells $sizes2]
    lappend lines {*}[bias 1 $sizes1 $io1]
    lappend lines {*}[bias 2 $sizes2 $io2]
    lappend lines [instance xc1 cccii1 $sizes1 {vcm x1 apn cap app} 1]
    lappend lines [instance xc2 cccii2 $sizes2 {cap x2 cap iin iin} 2]
    lappend lines "vsx1 iin x1 0" "vsx2 vcm x2 0"
    lappend lines "vapp app vcm 0" "vapn apn vcm 0"
    if {$farads eq "pin"} {
        lappend lines "vpin cap 0 {vcm}"
    } else {
        lappend lines [capacitor cap $farads]
    }
    # The loop has a second, railed operating point (node cap far from vcm,
    # ix2 many times IO). Gmin stepping can land in it, so the solver starts
    # from node voltages found with node cap pinned at vcm, with plain Newton.
    variable nodesets
    if {[dict exists $nodesets $code]} {
        lappend lines {*}[dict get $nodesets $code] ".option gminsteps=0"
    }
    lappend lines {*}$control
    lappend lines .end
    return [join $lines \n]
}

# One conveyor alone: Y and the outputs held at vcm through sense sources, X
# fed by a current source, so it settles where ix is zero
proc ::study::lone_deck {title header candidate sizes code control} {
    set io [bias_current $sizes $code]
    set lines [list "* $title" $header]
    lappend lines [subcircuit cccii $candidate $sizes]
    lappend lines "vdd vdd 0 {vdd}" "vdc vdd vddc 0" "vcm vcm 0 {vcm}"
    lappend lines {*}[wells $sizes]
    lappend lines {*}[bias 1 $sizes $io]
    lappend lines [instance xc cccii $sizes {y x zp zn1 zn2} 1]
    lappend lines "vy y vcm 0"
    lappend lines "ix vcm x dc 0 ac 1"
    foreach port {zp zn1 zn2} {
        lappend lines "v$port vcm $port 0"
    }
    lappend lines {*}$control
    lappend lines .end
    return [join $lines \n]
}

# Save lines for vds and vdsat of every device of the conveyors named
proc ::study::saturation_vectors {candidate sizes instance} {
    variable pdevice
    variable ndevice
    set vectors {}
    foreach item [candidate$candidate $sizes] {
        lassign $item device drain gate source body type
        set model [expr {$type eq $pdevice ? "m.$instance.$device.msky130_fd_pr__pfet_01v8" : "m.$instance.$device.msky130_fd_pr__nfet_01v8"}]
        lappend vectors "@$model\[vds\]" "@$model\[vdsat\]"
    }
    return $vectors
}

# Device list with n or p for each, for reading margins back
proc ::study::device_types {candidate sizes} {
    variable pdevice
    set result {}
    foreach item [candidate$candidate $sizes] {
        lassign $item device drain gate source body type
        lappend result $device [expr {$type eq $pdevice ? "p" : "n"}]
    }
    return $result
}

# Nodeset lines from a run that printed every node voltage ("print all")
proc ::study::read_nodesets {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set lines {}
    foreach {match node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        if {[string match -nocase v(*) $node] || ![regexp {^[a-z0-9_.]+$} $node]} {
            continue
        }
        if {[string match *#branch $node] || [string is double -strict $value] == 0} {
            continue
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] < 10} {
        error "study: $log holds too few node voltages"
    }
    return $lines
}
