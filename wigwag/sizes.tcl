# Size sets of the conveyor cells, read from design/sizes.tcl

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::sizes 1.0

namespace eval ::wigwag::sizes {
    variable groups {nloop ploop source sink pmirror pcascode nmirror ncascode follower compensation}
    variable unit_keys {xstage input zp1 zp2 zn turn follower}
    variable outputs {zp1 zp2 zn}
    variable resistor_widths {0.35 0.69 1.41 2.85 5.73}
    variable current {}
    variable data {}
}

# Reads a sizes file (Tcl that sets the variable sizes) in a safe interpreter
# and checks every set. Returns the whole dict.
proc ::wigwag::sizes::load {path} {
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set interpreter [interp create -safe]
    set failed [catch {interp eval $interpreter $text} message]
    if {!$failed && ![interp eval $interpreter {info exists sizes}]} {
        set failed 1
        set message "it sets no variable sizes"
    }
    if {!$failed} {
        set data [interp eval $interpreter {set sizes}]
    }
    interp delete $interpreter
    if {$failed} {
        error "sizes: $path: [lindex [split $message \n] 0]"
    }
    if {[catch {dict size $data}]} {
        error "sizes: $path: sizes is not a dict"
    }
    foreach name {cccii1 cccii2} {
        if {![dict exists $data $name]} {
            error "sizes: $path: no size set $name"
        }
        check $path $name [dict get $data $name]
    }
    foreach key {forward cascode_drop replica replica_share cascode_share drop_resistor well_resistor} {
        if {![dict exists $data local_bias $key]} {
            error "sizes: $path: local_bias has no $key"
        }
    }
    foreach key [dict keys [dict get $data local_bias]] {
        if {$key ni {forward cascode_drop replica replica_share cascode_share drop_resistor well_resistor}} {
            error "sizes: $path: local_bias has an unknown entry '$key'"
        }
    }
    number $path "local_bias forward" [dict get $data local_bias forward] 0 0.4
    number $path "local_bias cascode_drop" [dict get $data local_bias cascode_drop] 0.1 0.5
    set replica [dict get $data local_bias replica]
    if {[llength $replica] != 2} {
        error "sizes: $path: local_bias replica must be a width and a length"
    }
    number $path "local_bias replica width" [lindex $replica 0] 0.42 100
    number $path "local_bias replica length" [lindex $replica 1] 0.15 20
    set share [dict get $data local_bias replica_share]
    number $path "local_bias replica_share" $share 0.01 1
    foreach name {cccii1 cccii2} {
        foreach group {source sink} {
            set fingers [lindex [dict get $data $name groups $group] 2]
            set count [expr {$share * $fingers}]
            if {abs($count - round($count)) > 1e-9 || round($count) < 1} {
                error "sizes: $path: $name $group of $fingers fingers has no replica at a share of $share"
            }
        }
    }
    set share [dict get $data local_bias cascode_share]
    number $path "local_bias cascode_share" $share 0.01 1
    number $path "cascode replica length" [expr {[lindex $replica 1] / $share}] 0.15 20
    foreach key {drop_resistor well_resistor} {
        resistor $path "local_bias $key" [dict get $data local_bias $key] 1000
    }
    set fingers [core_fingers $data]
    dict for {what count} $fingers {
        if {abs($count - round($count)) > 1e-9 || round($count) < 1} {
            error "sizes: $path: the core's [string map {_ " "} $what] take [format %.3g $count] fingers, not a whole number"
        }
    }
    foreach key {capacitance lead well_capacitor} {
        if {![dict exists $data allpass $key]} {
            error "sizes: $path: allpass has no $key"
        }
    }
    number $path "allpass capacitance" [dict get $data allpass capacitance] 1e-13 1e-10
    transistor $path "allpass lead" [dict get $data allpass lead] 100 1
    transistor $path "allpass well_capacitor" [dict get $data allpass well_capacitor] 20 0
    foreach key [dict keys [dict get $data allpass]] {
        if {$key ni {capacitance lead well_capacitor}} {
            error "sizes: $path: allpass has an unknown entry '$key'"
        }
    }
    foreach key [dict keys $data] {
        if {$key ni {cccii1 cccii2 local_bias allpass}} {
            error "sizes: $path: unknown entry '$key'"
        }
    }
    return $data
}

# A res_high_po as {width length}, at one of the kit's widths
proc ::wigwag::sizes::resistor {path what pair longest} {
    variable resistor_widths
    if {[llength $pair] != 2} {
        error "sizes: $path: $what must be a res_high_po width and length"
    }
    lassign $pair width length
    number $path "$what width" $width 0.35 5.73
    if {$width ni $resistor_widths} {
        error "sizes: $path: $what width $width is none of the kit's res_high_po widths ($resistor_widths)"
    }
    number $path "$what length" $length 0.5 $longest
}

# A finger width and length in um and a finger count, the width at most
# widest and the count at least least
proc ::wigwag::sizes::transistor {path what triple widest least} {
    if {[llength $triple] != 3} {
        error "sizes: $path: $what needs a finger width, a length and a finger count"
    }
    lassign $triple width length fingers
    number $path "$what width" $width 0.42 $widest
    number $path "$what length" $length 0.15 20
    if {![string is integer -strict $fingers] || $fingers < $least || $fingers > 64} {
        error "sizes: $path: $what finger count must be a whole number from $least to 64, not '$fingers'"
    }
}

proc ::wigwag::sizes::number {path what value low high} {
    if {![::wigwag::finite $value]} {
        error "sizes: $path: $what '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        error "sizes: $path: $what $value lies outside $low to $high"
    }
}

proc ::wigwag::sizes::check {path name set} {
    variable groups
    variable unit_keys
    variable outputs
    foreach key [dict keys $set] {
        if {$key ni {groups units cascodes bias}} {
            error "sizes: $path: $name has an unknown entry '$key'"
        }
    }
    foreach key {groups units cascodes bias} {
        if {![dict exists $set $key]} {
            error "sizes: $path: $name has no $key"
        }
    }
    set given [dict get $set groups]
    foreach group $groups {
        if {![dict exists $given $group]} {
            error "sizes: $path: $name has no group $group"
        }
        # only the gate capacitor on d3 may be left out
        transistor $path "$name $group" [dict get $given $group] 20 [expr {$group eq "compensation" ? 0 : 1}]
    }
    foreach group [dict keys $given] {
        if {$group ni $groups} {
            error "sizes: $path: $name has an unknown group '$group'"
        }
    }
    set units [dict get $set units]
    foreach key $unit_keys {
        if {![dict exists $units $key]} {
            error "sizes: $path: $name has no units for $key"
        }
        set value [dict get $units $key]
        set least [expr {$key in $outputs || $key eq "turn" ? 0 : 1}]
        if {![string is integer -strict $value] || $value < $least || $value > 64} {
            error "sizes: $path: $name units of $key must be a whole number from $least to 64, not '$value'"
        }
    }
    foreach key [dict keys $units] {
        if {$key ni $unit_keys} {
            error "sizes: $path: $name has unknown units '$key'"
        }
    }
    if {[dict get $units zp1] + [dict get $units zp2] + [dict get $units zn] == 0} {
        error "sizes: $path: $name has no output"
    }
    if {[dict get $units zn] > 0 && [dict get $units turn] == 0} {
        error "sizes: $path: $name has a z- output but no turn"
    }
    if {[dict get $units zn] == 0 && [dict get $units turn] > 0} {
        error "sizes: $path: $name has a turn but no z- output"
    }
    set cascodes [dict get $set cascodes]
    if {[catch {dict size $cascodes}]} {
        error "sizes: $path: $name cascodes is not a dict"
    }
    dict for {port pair} $cascodes {
        if {$port ni {zp1 zp2}} {
            error "sizes: $path: $name cascodes: '$port' is not a z+ output"
        }
        if {[dict get $units $port] == 0} {
            error "sizes: $path: $name cascodes: $port has no units"
        }
        if {[llength $pair] != 2} {
            error "sizes: $path: $name cascodes of $port need a p and an n finger width"
        }
        number $path "$name $port p cascode width" [lindex $pair 0] 0.42 20
        number $path "$name $port n cascode width" [lindex $pair 1] 0.42 20
    }
    set bias [dict get $set bias]
    if {$name eq "cccii1"} {
        if {![dict exists $bias io]} {
            error "sizes: $path: cccii1 has no bias io"
        }
        number $path "cccii1 io" [dict get $bias io] 1e-7 1e-4
    } else {
        foreach key {a unit} {
            if {![dict exists $bias $key]} {
                error "sizes: $path: $name has no bias $key"
            }
        }
        number $path "$name a" [dict get $bias a] 0 15
        number $path "$name unit" [dict get $bias unit] 1e-8 1e-5
    }
}

# Selects one set for the accessors below (xschem calls them through tcleval)
proc ::wigwag::sizes::use {path name} {
    variable current
    variable data
    set data [load $path]
    if {![dict exists $data $name]} {
        error "sizes: $path: no size set $name"
    }
    set current [dict get $data $name]
    return $name
}

# Any entry of the loaded file, such as get cccii1 bias io
proc ::wigwag::sizes::get {args} {
    variable data
    if {$data eq ""} {
        error "sizes: no sizes file loaded"
    }
    if {![dict exists $data {*}$args]} {
        error "sizes: no entry '$args'"
    }
    return [dict get $data {*}$args]
}

# Nominal gain of an output of a set: its units over the mirror input's
proc ::wigwag::sizes::gain {name port} {
    return [expr {double([get $name units $port]) / [get $name units input]}]
}

# Current of one mirror unit of a set at a code
proc ::wigwag::sizes::unit_current {name code} {
    set current [bias_current [get $name] $code]
    return [expr {$current * [get $name units xstage] / [get $name units input]}]
}

proc ::wigwag::sizes::selected {} {
    variable current
    if {$current eq ""} {
        error "sizes: no size set selected"
    }
    return $current
}

proc ::wigwag::sizes::w {group} {
    return [lindex [dict get [selected] groups $group] 0]
}

proc ::wigwag::sizes::l {group} {
    return [lindex [dict get [selected] groups $group] 1]
}

proc ::wigwag::sizes::units {key} {
    return [dict get [selected] units $key]
}

# Fingers of a device: its group's fingers per unit times the units of key
# (or one unit when key is 1)
proc ::wigwag::sizes::count {group key} {
    set fingers [lindex [dict get [selected] groups $group] 2]
    if {$key eq "1"} {
        return $fingers
    }
    return [expr {$fingers * [units $key]}]
}

# Whether a group of devices is left out of the selected set: true where the
# units of key are zero (xschem's spice_ignore reads the word)
proc ::wigwag::sizes::absent {key} {
    return [expr {[units $key] == 0 ? "true" : "false"}]
}

# Whether a group of zero fingers is left out of the selected set
proc ::wigwag::sizes::unused {group} {
    return [expr {[lindex [dict get [selected] groups $group] 2] == 0 ? "true" : "false"}]
}

# A device of the allpass core drawn with no fingers is left out
proc ::wigwag::sizes::core_unused {device} {
    return [expr {[core $device m] == 0 ? "true" : "false"}]
}

# Finger width of an output's p or n cascode: its own where the set gives
# one, else the group's
proc ::wigwag::sizes::cascode_w {port polarity} {
    set index [dict get {p 0 n 1} $polarity]
    set cascodes [dict get [selected] cascodes]
    if {[dict exists $cascodes $port]} {
        return [lindex [dict get $cascodes $port] $index]
    }
    return [w [dict get {p pcascode n ncascode} $polarity]]
}

# Side in um of a square cap_mim_m3_1 of the allpass capacitance, at the
# kit's nominal 2 fF/um2 with its edge allowance
proc ::wigwag::sizes::capacitor_side {} {
    return [format %.3f [expr {sqrt([get allpass capacitance] / 2e-15) - 0.15}]]
}

# Bias current of a set at a DAC code: fixed IO, or (a + code) * Iu
proc ::wigwag::sizes::bias_current {set code} {
    set bias [dict get $set bias]
    if {[dict exists $bias io]} {
        return [dict get $bias io]
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "sizes: code '$code' is not 0 to 15"
    }
    return [expr {([dict get $bias a] + $code) * [dict get $bias unit]}]
}

# Bench bias of one conveyor: ideal references into diode replicas of its
# source and sink, and the cascode gate replicas. Currents may be numbers or
# ngspice expressions; tag names the nets. Each group is {width length
# fingers} as the replica is drawn.
proc ::wigwag::sizes::replicas {tag current unit drop source sink replica} {
    lassign $source ws ls fs
    lassign $sink wk lk fk
    lassign $replica wr lr
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8
    return [list \
        "ibp$tag bp$tag 0 {$current}" \
        "xbp$tag bp$tag bp$tag vdd vdd $p w=$ws l=$ls m=$fs" \
        "ibn$tag vdd bn$tag {$current}" \
        "xbn$tag bn$tag bn$tag 0 0 $n w=$wk l=$lk m=$fk" \
        "vcr$tag vdd rp$tag $drop" \
        "icp$tag vcp$tag 0 {$unit}" \
        "xcp$tag vcp$tag vcp$tag rp$tag vdd $p w=$wr l=$lr" \
        "vnr$tag rn$tag 0 $drop" \
        "icn$tag vdd vcn$tag {$unit}" \
        "xcn$tag vcn$tag vcn$tag rn$tag 0 $n w=$wr l=$lr"]
}

# The same for a testbench drawing, from the selected size set: the source
# and sink replicas at replica_share of current with as few fingers, the
# cascode replicas at cascode_share of unit and that much longer
proc ::wigwag::sizes::bench_replicas {tag current unit} {
    set groups [dict get [selected] groups]
    set share [get local_bias replica_share]
    set cascode [get local_bias cascode_share]
    set scaled {}
    foreach name {source sink} {
        lassign [dict get $groups $name] width length fingers
        lappend scaled [list $width $length [expr {round($share * $fingers)}]]
    }
    lassign [get local_bias replica] width length
    set replica [list $width [expr {$length / $cascode}]]
    return [join [replicas $tag "$share*$current" "$cascode*$unit" [get local_bias cascode_drop] \
        {*}$scaled $replica] \n]
}

# Finger counts of the allpass core's local bias that must come out whole.
# Its branches (cascode gates and wells) carry the current of one finger of
# CCCII1's sink, taken from the sink and source gates of CCCII1.
proc ::wigwag::sizes::core_fingers {data} {
    set groups [dict get $data cccii1 groups]
    set units [dict get $data cccii1 units]
    set sink [lindex [dict get $groups sink] 2]
    set source [lindex [dict get $groups source] 2]
    set share [dict get $data local_bias cascode_share]
    return [dict create \
        source_branches [expr {double($source) / $sink}] \
        cascode_replicas [expr {double([dict get $units input]) / ($sink * $share * [dict get $units xstage])}]]
}

# Width, length or finger count (key w, l or m) of a device of the allpass
# core's drawing: the bias inputs' diodes (MB1, MB2), the source gate
# replicas and their feeds (MB3 to MB6), the cascode gate branches (MB7 to
# MB10, RP, RN), the well branch (MB11, MB12, RWN, RWP), the lead in
# series with the capacitor, the triode nfet ML, and the pfet capacitor MW
# from the well wp to vdd
proc ::wigwag::sizes::core {device key} {
    variable data
    set bias [get local_bias]
    set share [dict get $bias replica_share]
    set fingers [core_fingers $data]
    lassign [dict get $bias replica] replica_w replica_l
    set cascode [list $replica_w [expr {$replica_l / [dict get $bias cascode_share]}] \
        [expr {round([dict get $fingers cascode_replicas])}]]
    set branch [expr {round([dict get $fingers source_branches])}]
    switch -- $device {
        MB1 {set size [get cccii1 groups sink]}
        MB2 {set size [get cccii2 groups sink]}
        MB3 - MB5 - MB4 - MB6 {
            set name [dict get {MB3 cccii1 MB4 cccii1 MB5 cccii2 MB6 cccii2} $device]
            set group [expr {$device in {MB3 MB5} ? "sink" : "source"}]
            lassign [get $name groups $group] width length count
            set size [list $width $length [expr {round($share * $count)}]]
        }
        MB7 - MB12 {set size [lreplace [get cccii1 groups sink] 2 2 1]}
        MB9 - MB11 {set size [lreplace [get cccii1 groups source] 2 2 $branch]}
        MB8 - MB10 {set size $cascode}
        RP - RN {set size [dict get $bias drop_resistor]}
        RWN - RWP {set size [dict get $bias well_resistor]}
        ML {set size [get allpass lead]}
        MW {set size [get allpass well_capacitor]}
        default {error "sizes: the allpass core has no device $device"}
    }
    set index [dict get {w 0 l 1 m 2} $key]
    if {$index >= [llength $size]} {
        error "sizes: $device of the allpass core has no $key"
    }
    return [lindex $size $index]
}
