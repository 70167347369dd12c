# Study decks: the allpass loop and the lone conveyor

lappend ::auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] wigwag]
package require wigwag::decks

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
# voltages of one conveyor; tag names its nets. A replica share below 1 runs
# the source and sink replicas at that share of IO with as few fingers, and a
# cascode share runs the cascode replica at that share of a unit's current
# with its length stretched alike.
proc ::study::bias {tag sizes current} {
    set share [expr {[dict exists $sizes replica_share] ? [dict get $sizes replica_share] : 1}]
    set cascode [expr {[dict exists $sizes cascode_share] ? [dict get $sizes cascode_share] : 1}]
    set groups {}
    foreach name {source sink} {
        lassign [finger [dict get $sizes $name]] width length fingers
        set count [expr {$share * $fingers}]
        if {abs($count - round($count)) > 1e-9 || round($count) < 1} {
            error "study: a $name of $fingers fingers has no replica at a share of $share"
        }
        lappend groups [list $width $length [expr {round($count)}]]
    }
    lassign [dict get $sizes replica] width length
    lappend groups [list $width [expr {$length / $cascode}]]
    return [::wigwag::sizes::replicas $tag [expr {$share * $current}] [expr {$cascode * [unit_current $sizes $current]}] \
        [dict get $sizes cascode_drop] {*}$groups]
}

# Instance line of a conveyor; terminals in port order y x and the outputs
proc ::study::instance {name cell sizes terminals tag {current {}}} {
    set nets [concat $terminals vddc 0 bp$tag bn$tag vcp$tag vcn$tag]
    foreach port [body_ports [dict get $sizes bodies]] {
        lappend nets [dict get {w vcm wn vwn wp vwp} $port]
    }
    set line "$name $nets $cell"
    if {[dict exists $sizes ideal_branch]} {
        append line " ibranch=$current"
    }
    return $line
}

# Grounded MIM capacitor of a value at nominal density, square
proc ::study::capacitor {node farads {name xcap}} {
    set side [expr {sqrt($farads / 2e-15) - 0.15}]
    return "$name $node 0 sky130_fd_pr__cap_mim_m3_1 w=[format %.3f $side] l=[format %.3f $side]"
}

# The lead resistor Rz between node cap and the capacitor's top plate: none,
# {ideal OHMS} or {res_high_po W L}. A scale above 1 lengthens an ideal Rz; a
# drawn one gets the extra ohms given, as an ideal resistor in series.
proc ::study::lead {rz scale extra} {
    if {[llength $rz] == 0} {
        return [list {} cap]
    }
    lassign $rz kind first second
    switch -- $kind {
        ideal {
            return [list [list "rz cap ctop [expr {$first * $scale}]"] ctop]
        }
        res_high_po {
            set lines [list "xrz cap crz 0 sky130_fd_pr__res_high_po w=$first l=$second"]
            if {$scale == 1} {
                return [list $lines crz]
            }
            if {![string is double -strict $extra] || $extra <= 0} {
                error "study: a drawn Rz at $scale times needs its extra ohms"
            }
            lappend lines "rzx crz ctop $extra"
            return [list $lines ctop]
        }
        default {error "study: unknown lead resistor '$rz'"}
    }
}

# Forward well bias around vcm, ideal in the study
proc ::study::wells {sizes} {
    set forward [dict get $sizes forward]
    return [list "vwn vwn vcm $forward" "vwp vcm vwp $forward"]
}

# The allpass loop with both conveyors of one variant. The input is a current
# into iin; ix1 is sensed by vsx1 between iin and X1, ix2 by vsx2 and CCCII2's
# Y current by vsy2 between node cap and Y2. Options: rz_scale, rz_extra
# (ohms added to a drawn Rz at that scale) and bias_scale (every bias current).
proc ::study::loop_deck {title header variant farads code control {options {}}} {
    set options [dict merge {rz_scale 1 rz_extra 0 bias_scale 1} $options]
    set candidate [dict get $variant candidate]
    set sizes1 [dict get $variant cccii1]
    set sizes2 [dict get $variant cccii2]
    set scale [dict get $options bias_scale]
    set io1 [expr {$scale * [bias_current $sizes1 $code]}]
    set io2 [expr {$scale * [bias_current $sizes2 $code]}]
    set lines [list "* $title" $header]
    lappend lines [subcircuit cccii1 $candidate $sizes1]
    lappend lines [subcircuit cccii2 $candidate $sizes2]
    lappend lines "vdd vdd 0 {vdd}" "vdc vdd vddc 0" "vcm vcm 0 {vcm}"
    lappend lines {*}[wells $sizes2]
    lappend lines {*}[bias 1 $sizes1 $io1]
    lappend lines {*}[bias 2 $sizes2 $io2]
    if {[dict get $variant connection] eq "zplus"} {
        set two {capy x2 cap iin vcm}
    } else {
        set two {capy x2 cap iin iin}
    }
    lappend lines [instance xc1 cccii1 $sizes1 {vcm x1 apn cap app} 1 $io1]
    lappend lines [instance xc2 cccii2 $sizes2 $two 2 $io2]
    lappend lines "vsx1 iin x1 0" "vsx2 vcm x2 0" "vsy2 cap capy 0"
    lappend lines "vapp app vcm 0" "vapn apn vcm 0"
    if {$farads eq "pin"} {
        lappend lines "vpin cap 0 {vcm}"
    } else {
        # a bypass share of C sits on node cap itself, the rest behind Rz
        set bypass [expr {[dict exists $variant bypass] ? [dict get $variant bypass] : 0}]
        lassign [lead [dict get $variant rz] [dict get $options rz_scale] [dict get $options rz_extra]] series plate
        lappend lines {*}$series [capacitor $plate [expr {(1 - $bypass) * $farads}]]
        if {$bypass > 0} {
            lappend lines [capacitor cap [expr {$bypass * $farads}] xcb]
        }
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

# One conveyor alone with the outputs held at vcm through sense sources. With
# drive x, Y sits at vcm and X is fed by a current source, so it settles where
# ix is zero; with drive y, X is held at vcm and Y is driven by vy at level
# (vcm unless given).
proc ::study::lone_deck {title header candidate sizes code control {options {}}} {
    set options [dict merge {bias_scale 1 drive x level {{vcm}}} $options]
    set io [expr {[dict get $options bias_scale] * [bias_current $sizes $code]}]
    set lines [list "* $title" $header]
    lappend lines [subcircuit cccii $candidate $sizes]
    lappend lines "vdd vdd 0 {vdd}" "vdc vdd vddc 0" "vcm vcm 0 {vcm}"
    lappend lines {*}[wells $sizes]
    lappend lines {*}[bias 1 $sizes $io]
    set outputs [output_ports $sizes]
    lappend lines [instance xc cccii $sizes [concat y x $outputs] 1 $io]
    if {[dict get $options drive] eq "y"} {
        lappend lines "vy y 0 [dict get $options level] ac 1" "vx vcm x 0"
    } else {
        lappend lines "vy y vcm 0" "ix vcm x dc 0 ac 1"
    }
    foreach port $outputs {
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

# Kit devices of one subcircuit as a sorted list of {drain gate source body
# model w l m}, for comparing two netlists of a cell
proc ::study::devices {text cell} {
    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x"} continue
        set nodes {}
        set values [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                dict set values $key $value
            } else {
                lappend nodes $word
            }
        }
        foreach key {w l m} {
            if {![string is double -strict [dict get $values $key]]} {
                error "study: [lindex $words 0] of $cell has no number for $key"
            }
        }
        lappend result [list {*}$nodes [expr {double([dict get $values w])}] [expr {double([dict get $values l])}] \
            [expr {int([dict get $values m])}]]
    }
    if {!$found} {
        error "study: no subcircuit $cell"
    }
    return [lsort $result]
}

# A study deck with extracted subcircuits in place of its own. extracted is a
# dict from cell to {text ports nets}. A cell without a z- output has no zn
# port, so its instance loses that terminal, and node voltages of inner nets
# that the layout does not keep are dropped.
proc ::study::swap_cells {extracted variant deck} {
    foreach cell {cccii1 cccii2} instance {xc1 xc2} {
        set pattern "\\.subckt $cell .*?\\.ends $cell"
        if {[regsub $pattern $deck [string map {\\ \\\\ & \\&} [string trim [dict get $extracted $cell text]]] deck] != 1} {
            error "study: the deck has no subcircuit $cell"
        }
        set ports [ports [dict get $variant $cell]]
        set lines {}
        foreach line [split $deck \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq $instance} {
                set keep [list $instance]
                foreach port $ports net [lrange $words 1 [llength $ports]] {
                    if {$port in [dict get $extracted $cell ports]} {
                        lappend keep $net
                    }
                }
                set line [join [concat $keep [lrange $words [expr {[llength $ports] + 1}] end]] " "]
            }
            if {[regexp {^\.nodeset v\(xc([12])\.([^)]+)\)} $line -> which net]
                    && $net ni [dict get $extracted cccii$which nets]} {
                continue
            }
            lappend lines $line
        }
        set deck [join $lines \n]
    }
    return $deck
}

# A deck in a fresh folder with its own .spiceinit
proc ::study::write_deck {folder text} {
    ::wigwag::decks::write $folder $text
}

# One ngspice process per deck, one thread each, jobs at a time
proc ::study::run_all {folders jobs} {
    set script {cd "$1" && ngspice -b deck.cir > run.log 2>&1 || echo "$1: ngspice failed" >&2}
    exec xargs -P $jobs -I @ sh -c $script sh @ << [join $folders \n] 2>@ stderr
}
