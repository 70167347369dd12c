# Size sets of the conveyor cells, read from design/sizes.tcl

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::wigwag::sizes {
    variable groups {nloop ploop source sink pmirror pcascode nmirror ncascode follower compensation}
    variable unit_keys {xstage input zp turn zn1 zn2 follower}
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
    foreach key {forward cascode_drop replica} {
        if {![dict exists $data local_bias $key]} {
            error "sizes: $path: local_bias has no $key"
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
    if {![dict exists $data allpass capacitance]} {
        error "sizes: $path: allpass has no capacitance"
    }
    number $path "allpass capacitance" [dict get $data allpass capacitance] 1e-13 1e-10
    foreach key [dict keys $data] {
        if {$key ni {cccii1 cccii2 local_bias allpass}} {
            error "sizes: $path: unknown entry '$key'"
        }
    }
    return $data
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
    foreach key [dict keys $set] {
        if {$key ni {groups units bias}} {
            error "sizes: $path: $name has an unknown entry '$key'"
        }
    }
    foreach key {groups units bias} {
        if {![dict exists $set $key]} {
            error "sizes: $path: $name has no $key"
        }
    }
    set given [dict get $set groups]
    foreach group $groups {
        if {![dict exists $given $group]} {
            error "sizes: $path: $name has no group $group"
        }
        set triple [dict get $given $group]
        if {[llength $triple] != 3} {
            error "sizes: $path: $name $group needs a finger width, a length and a finger count"
        }
        lassign $triple width length fingers
        number $path "$name $group width" $width 0.42 20
        number $path "$name $group length" $length 0.15 20
        if {![string is integer -strict $fingers] || $fingers < 1 || $fingers > 64} {
            error "sizes: $path: $name $group finger count must be a whole number from 1 to 64, not '$fingers'"
        }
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
        if {![string is integer -strict $value] || $value < 1 || $value > 64} {
            error "sizes: $path: $name units of $key must be a whole number from 1 to 64, not '$value'"
        }
    }
    foreach key [dict keys $units] {
        if {$key ni $unit_keys} {
            error "sizes: $path: $name has unknown units '$key'"
        }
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
# source and sink, and the cascode gate replicas at one unit's current.
# Currents may be numbers or ngspice expressions; tag names the nets.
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

# The same for a testbench drawing, from the selected size set
proc ::wigwag::sizes::bench_replicas {tag current unit} {
    set groups [dict get [selected] groups]
    return [join [replicas $tag $current $unit [get local_bias cascode_drop] \
        [dict get $groups source] [dict get $groups sink] [get local_bias replica]] \n]
}
