# Decks of the mirror trade study: the allpass core's operating point and
# each mirror group alone with its candidate units

namespace eval ::trade {
    variable models {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}

    # device values read at the operating point of a nominal deck
    variable probe_keys {id gm vds vdsat vgs cgg cgso cgdo}

    # Candidate units {w l fingers}, the drawn one first
    variable units {
        {1.4 0.35 1} {1.4 0.35 2} {1.4 0.35 4} {1.4 0.35 16}
        {2 0.5 1} {2.8 0.7 1} {5.6 1.4 1}
        {0.7 0.7 1} {1.4 1.4 1} {2.8 2.8 1}
        {0.42 1.4 1} {0.7 2.8 1}
    }

    # X-stage loop candidates, {nloop ploop} each {w l fingers}
    variable loop_units {
        {{1 0.5 1} {6.25 0.2 2}}
        {{1 0.5 2} {6.25 0.2 4}}
        {{1 0.5 4} {6.25 0.2 8}}
        {{1 1 1} {6.25 0.4 2}}
        {{2 1 1} {12.5 0.4 2}}
    }

    # Mirrors of each group: type, input diode and its cascode, the follower
    # and its sink (p mirrors), the cascode that feeds the input (turns), and
    # every output with its cascode. A group of kind loop is the X stage.
    variable groups {
        cccii1_p {cell cccii1 kind mirror mirrors {
            {type p input XMPI cascode XMPCI follower {XMF XMFK} outputs {XMPO1 XMPCO1 XMPO2 XMPCO2 XMPT XMPCT}}}}
        cccii1_n {cell cccii1 kind mirror mirrors {
            {type n input XMNI cascode XMNCI outputs {XMNO1 XMNCO1 XMNO2 XMNCO2 XMNT XMNCT}}}}
        cccii1_turn {cell cccii1 kind mirror mirrors {
            {type n input XMSI cascode XMSCI feed XMPCT outputs {XMSO XMSCO}}
            {type p input XMRI cascode XMRCI feed XMNCT outputs {XMRO XMRCO}}}}
        cccii2_p {cell cccii2 kind mirror mirrors {
            {type p input XMPI cascode XMPCI follower {XMF XMFK} outputs {XMPO1 XMPCO1 XMPO2 XMPCO2}}}}
        cccii2_n {cell cccii2 kind mirror mirrors {
            {type n input XMNI cascode XMNCI outputs {XMNO1 XMNCO1 XMNO2 XMNCO2}}}}
        cccii2_loop {cell cccii2 kind loop}
    }
}

proc ::trade::name {text} {
    return [string tolower $text]
}

proc ::trade::unit_name {unit} {
    lassign $unit w l fingers
    return "$w/$l x$fingers"
}

proc ::trade::loop_name {pair} {
    lassign $pair n p
    return "n [unit_name $n], p [unit_name $p]"
}

# Kit devices of one subcircuit of a netlist: a dict from instance name to
# {drain gate source body type w l m}
proc ::trade::netlist {path cell} {
    variable models
    if {![file readable $path]} {
        error "trade: no netlist $path (make netlists writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set devices [dict create]
    set types [dict create {*}[lreverse $models]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside || ![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        lassign $words device drain gate source body model
        if {![dict exists $types $model]} {
            continue
        }
        set values [dict create m 1 nf 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {w l m nf} {
            if {![dict exists $values $key] || ![::wigwag::finite [dict get $values $key]]} {
                error "trade: $device of $cell in [file tail $path] has no number for $key"
            }
        }
        if {[dict get $values nf] != 1} {
            error "trade: $device of $cell has nf=[dict get $values nf]; only one finger a device is read"
        }
        dict set devices $device [list $drain $gate $source $body [dict get $types $model] \
            [dict get $values w] [dict get $values l] [dict get $values m]]
    }
    if {!$found} {
        error "trade: [file tail $path] has no subcircuit $cell"
    }
    return [dict create ports $ports devices $devices]
}

# Nets of the core that each conveyor port sits on, from the allpass netlist:
# a dict from cell to {port net}, where a net inside the core is xdut.NET
proc ::trade::core_nets {path cells} {
    if {![file readable $path]} {
        error "trade: no netlist $path (make netlists writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt allpass (.*)$} $text -> outer]} {
        error "trade: [file tail $path] has no subcircuit allpass"
    }
    set outer [regexp -all -inline {\S+} $outer]
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {![string match {[Xx]*} [lindex $words 0]] || ![dict exists $cells $cell]} {
            continue
        }
        set ports [dict get $cells $cell ports]
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "trade: [lindex $words 0] in [file tail $path] has [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        dict set result $cell instance [string tolower [lindex $words 0]]
        foreach port $ports net $nets {
            set net [expr {$net in $outer ? $net : "xdut.$net"}]
            dict set result $cell nets $port [string map {vss 0} $net]
        }
    }
    foreach cell [dict keys $cells] {
        if {![dict exists $result $cell]} {
            error "trade: [file tail $path] has no instance of $cell"
        }
    }
    return $result
}

# The devices of one group, the mirror devices checked against the size
# set: a dict from device name to {mirror type units} or {fixed type fingers}
proc ::trade::group_devices {cells sizes name} {
    variable groups
    set group [dict get $groups $name]
    set cell [dict get $group cell]
    set devices [dict get $cells $cell devices]
    set result [dict create]
    foreach mirror [dict get $group mirrors] {
        set type [dict get $mirror type]
        lassign [dict get $sizes $cell groups ${type}mirror] w l per
        set mirrored [list [dict get $mirror input]]
        set fixed [list [dict get $mirror cascode]]
        foreach {output cascode} [dict get $mirror outputs] {
            lappend mirrored $output
            lappend fixed $cascode
        }
        if {[dict exists $mirror follower]} {
            lappend fixed {*}[dict get $mirror follower]
        }
        if {[dict exists $mirror feed]} {
            lappend fixed [dict get $mirror feed]
        }
        foreach device [concat $mirrored $fixed] {
            if {![dict exists $devices $device]} {
                error "trade: $cell has no device $device"
            }
        }
        foreach device $mirrored {
            lassign [dict get $devices $device] - - - - kind dw dl m
            if {$kind ne $type || $dw != $w || $dl != $l} {
                error "trade: $device of $cell is a ${kind}fet $dw/$dl, not the ${type}mirror unit $w/$l of the size set"
            }
            if {$m % $per != 0} {
                error "trade: $device of $cell has $m fingers, not whole units of $per"
            }
            dict set result $device [list mirror $type [expr {$m / $per}]]
        }
        foreach device $fixed {
            dict set result $device [list fixed [lindex [dict get $devices $device] 4] [lindex [dict get $devices $device] 7]]
        }
    }
    return $result
}

# Instance lines of fingers of one device, each finger its own instance
proc ::trade::fingers {prefix nets type w l count} {
    variable models
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "${prefix}_$index [join $nets] [dict get $models $type] w=$w l=$l"
    }
    return $lines
}

# One candidate of a mirror group. operating is a dict of the core's
# operating point (values named as core_name gives them); ac adds a unit AC
# current to the input. Returns {lines outputs probes}: outputs maps each
# output device to its sense source, probes each device to {instance type
# fingers w l} of its first finger.
proc ::trade::mirror_candidate {cells sizes name index unit operating ac} {
    variable groups
    set group [dict get $groups $name]
    set cell [dict get $group cell]
    set devices [dict get $cells $cell devices]
    set roles [group_devices $cells $sizes $name]
    lassign $unit uw ul uf
    set prefix k$index
    set lines [list "* $name, unit [unit_name $unit]"]
    set outputs [dict create]
    set probes [dict create]

    foreach mirror [dict get $group mirrors] {
        set type [dict get $mirror type]
        set input [dict get $mirror input]
        set drains [dict create]
        foreach {output cascode} [dict get $mirror outputs] {
            dict set drains $cascode ${prefix}_o_[name $output]
        }
        set members [list $input [dict get $mirror cascode] {*}[dict get $mirror outputs]]
        if {[dict exists $mirror follower]} {
            lappend members {*}[dict get $mirror follower]
        }
        if {[dict exists $mirror feed]} {
            lappend members [dict get $mirror feed]
        }

        foreach device $members {
            lassign [dict get $devices $device] drain gate source body kind w l m
            set nets {}
            foreach net [list $drain $gate $source $body] {
                switch -- $net {
                    vdd - vcp - vcn {}
                    vss {set net 0}
                    bn {set net hold_bn}
                    default {set net ${prefix}_[name $net]}
                }
                lappend nets $net
            }
            if {[dict exists $drains $device]} {
                lset nets 0 [dict get $drains $device]
            }
            if {[lindex [dict get $roles $device] 0] eq "mirror"} {
                set count [expr {[lindex [dict get $roles $device] 2] * $uf}]
                set size [list $uw $ul]
            } else {
                set count $m
                set size [list $w $l]
            }
            set instance x${prefix}_[name $device]
            lappend lines {*}[fingers $instance $nets $kind {*}$size $count]
            dict set probes $device [list ${instance}_1 $kind $count {*}$size]
        }

        # the input current, ideal, through the feed cascode where there is one
        set current [dict get $operating [core_name $cell $input id]]
        set level [expr {$ac ? "dc $current ac 1" : "dc $current"}]
        if {[dict exists $mirror feed]} {
            set node ${prefix}_[name [lindex [dict get $devices [dict get $mirror feed]] 2]]
        } else {
            set node ${prefix}_[name [lindex [dict get $devices [dict get $mirror cascode]] 0]]
        }
        if {$type eq "p"} {
            lappend lines "ii${prefix}_[name $input] $node 0 $level"
        } else {
            lappend lines "ii${prefix}_[name $input] vdd $node $level"
        }

        # outputs into sources at the core's drain voltages
        foreach {output cascode} [dict get $mirror outputs] {
            set net [lindex [dict get $devices $cascode] 0]
            set voltage [dict get $operating [core_name $cell $net v]]
            set source v${prefix}_[name $output]
            lappend lines "$source [dict get $drains $cascode] 0 $voltage"
            dict set outputs $output $source
        }
    }
    return [list $lines $outputs $probes]
}

# Names of the core operating point values: a device's id, vds or vdsat, or a
# net's voltage (net named as in the conveyor)
proc ::trade::core_name {cell item what} {
    return "c[string index $cell end]_[name $item]_$what"
}

# Control lines that print a value under a name of its own
proc ::trade::printed {name expression} {
    return [list "let $name = $expression" "print $name"]
}

# Device parameter vector of a finger instance
proc ::trade::parameter {instance type key} {
    variable models
    return "@m.$instance.m[dict get $models $type]\[$key\]"
}

# The allpass core at one code, with ideal IO1 and IO2 as in the ac bench,
# printing what the group decks need: the input device currents, the nets
# the outputs, followers and X stages sit on, and M3 and M4
proc ::trade::core_deck {header netlists core sizes code} {
    set io1 [dict get $sizes cccii1 bias io]
    set io2 [::wigwag::sizes::bias_current [dict get $sizes cccii2] $code]
    set lines [list "* allpass core operating point, code $code" $header]
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines "xdut vdd 0 vcm iin app apn ib1 ib2 allpass" \
        "vdd vdd 0 {vdd}" "vcm vcm 0 {vcm}" "iib1 vdd ib1 $io1" "iib2 vdd ib2 $io2" \
        "vapp app vcm 0" "vapn apn vcm 0" "iin 0 iin dc 0" \
        ".nodeset v(xdut.cap)={vcm} v(iin)={vcm}" ".control" "op"
    lappend lines {*}[printed idd_core "-i(vdd)"]
    foreach {name value} [core_values $core] {
        lappend lines {*}[printed $name $value]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Name and expression of every core value the decks use
proc ::trade::core_values {core} {
    set result {}
    dict for {cell data} $core {
        set instance [dict get $data instance]
        set devices [dict get $data devices]
        foreach device [dict keys $devices] {
            lassign [dict get $devices $device] drain gate source body type
            foreach key {id vds vdsat} {
                lappend result [core_name $cell $device $key] \
                    [parameter xdut.$instance.[name $device] $type $key]
            }
        }
        set nets [dict create]
        dict for {device item} $devices {
            foreach net [lrange $item 0 3] {
                dict set nets $net 1
            }
        }
        foreach net [dict keys $nets] {
            if {$net in {vdd vss}} {
                continue
            }
            if {[dict exists $data nets $net]} {
                set node [dict get $data nets $net]
            } else {
                set node xdut.$instance.$net
            }
            set node [expr {$node eq "0" ? "0" : "v($node)"}]
            lappend result [core_name $cell $net v] $node
        }
    }
    return $result
}

# One candidate of CCCII2's X-stage loop: M1 to M4 with the core's input
# branch current into node a and out of node b, and Y, X, the wells, d3 and
# d4 held at the core's voltages. ac adds a unit AC current into a and b.
proc ::trade::loop_candidate {cells sizes index pair operating ac} {
    set cell cccii2
    set devices [dict get $cells $cell devices]
    set io [dict get $operating [core_name $cell XM1 id]]
    set prefix k$index
    set lines [list "* loop, [loop_name $pair]"]
    set probes [dict create]
    foreach device {XM1 XM2 XM3 XM4} {
        lassign [dict get $devices $device] drain gate source body type w l m
        set group [expr {$type eq "n" ? "nloop" : "ploop"}]
        lassign [dict get $sizes $cell groups $group] dw dl per
        if {$w != $dw || $l != $dl || $m % $per != 0} {
            error "trade: $device of $cell is not whole units of the size set's $group"
        }
        lassign [lindex $pair [expr {$type eq "n" ? 0 : 1}]] uw ul uf
        set count [expr {$m / $per * $uf}]
        set nets {}
        foreach net [list $drain $gate $source $body] {
            switch -- $net {
                a - b - d3 - d4 {set net ${prefix}_$net}
                default {set net hold_$net}
            }
            lappend nets $net
        }
        set instance x${prefix}_[name $device]
        lappend lines {*}[fingers $instance $nets $type $uw $ul $count]
        dict set probes $device [list ${instance}_1 $type $count $uw $ul]
    }
    lappend lines "ia$prefix vdd ${prefix}_a $io" "ib$prefix ${prefix}_b 0 $io"
    foreach net {d3 d4} {
        lappend lines "v${prefix}_$net ${prefix}_$net 0 [dict get $operating [core_name $cell $net v]]"
    }
    if {$ac} {
        lappend lines "iaca$prefix 0 ${prefix}_a dc 0 ac 1" "iacb$prefix 0 ${prefix}_b dc 0 ac 1"
    }
    return [list $lines [dict create XM3 v${prefix}_d3 XM4 v${prefix}_d4] $probes]
}

# A whole group deck. mode is mc (output currents only), op (currents and
# every device's first finger) or ac (op, then the AC sweep of each
# candidate written to ac_kN.txt; the loop group prints the capacitance of
# nodes a and b instead).
proc ::trade::group_deck {name header cells sizes operating code mode} {
    variable groups
    variable units
    variable loop_units
    variable probe_keys
    set group [dict get $groups $name]
    set cell [dict get $group cell]
    set ac [expr {$mode eq "ac"}]
    set lines [list "* mirror trade, $name, code $code, $mode" $header "vdd vdd 0 {vdd}"]

    if {[dict get $group kind] eq "loop"} {
        set candidates $loop_units
        foreach net {y x wn wp} {
            lappend lines "vhold_$net hold_$net 0 [dict get $operating [core_name $cell $net v]]"
        }
    } else {
        # Cascode gates and the follower sink's gate sit on ideal sources at
        # the core's own voltages, which keep them at AC ground, so the
        # candidates do not couple through them.
        set candidates $units
        foreach net {vcp vcn} {
            lappend lines "vhold_$net $net 0 [dict get $operating [core_name $cell $net v]]"
        }
        lappend lines "vhold_bn hold_bn 0 [dict get $operating [core_name $cell bn v]]"
    }

    set control [list ".control" "op"]
    set columns {}
    set index 0
    foreach unit $candidates {
        incr index
        if {[dict get $group kind] eq "loop"} {
            lassign [loop_candidate $cells $sizes $index $unit $operating $ac] body outputs probes
        } else {
            lassign [mirror_candidate $cells $sizes $name $index $unit $operating $ac] body outputs probes
        }
        lappend lines {*}$body
        dict for {output source} $outputs {
            lappend control {*}[printed k${index}_[name $output] "i($source)"]
            lappend columns k${index}_[name $output]_re "real(i($source))" k${index}_[name $output]_im "imag(i($source))"
        }
        if {$mode eq "mc"} {
            continue
        }
        dict for {device probe} $probes {
            lassign $probe instance type
            foreach key $probe_keys {
                lappend control {*}[printed k${index}_[name $device]_$key [parameter $instance $type $key]]
            }
        }
    }

    if {$ac && [dict get $group kind] eq "loop"} {
        lappend control "ac lin 1 1e7 1e7"
        for {set index 1} {$index <= [llength $candidates]} {incr index} {
            foreach net {a b} {
                lappend control {*}[printed k${index}_c$net "imag(1 / v(k${index}_$net)) / (2 * pi * 1e7)"]
            }
        }
    } elseif {$ac} {
        # one file a candidate keeps each wrdata line short
        lappend control "ac dec 500 1e5 1e10" "set wr_singlescale" "set wr_vecnames"
        for {set index 1} {$index <= [llength $candidates]} {incr index} {
            set names {}
            foreach {column expression} $columns {
                if {[string match k${index}_* $column]} {
                    lappend control "let $column = $expression"
                    lappend names $column
                }
            }
            lappend control "wrdata ac_k$index.txt [join $names]"
        }
    }
    lappend control ".endc"
    return [join [concat $lines $control [list .end]] \n]
}
