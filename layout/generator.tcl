# Row layout of a SKY130 MOS subcircuit, drawn and routed in Magic

namespace eval layout {
    # Internal units per micron with the kit's magicrc
    variable scale 200

    # Rules in microns, beyond what the kit's generators keep themselves
    variable rules [dict create \
        device_gap   0.28 \
        ring_x       0.34 \
        ring_y       0.26 \
        tap_half     0.085 \
        nwell_ring   0.265 \
        iso_gap      0.2 \
        wall         0.84 \
        dnwell_in    1.03 \
        dnwell_out   0.4 \
        dnwell_tap   0.03 \
        via          0.26 \
        via_gap      0.06 \
        vertical     0.26 \
        pad          0.32 \
        space        0.14 \
        track_end    0.05 \
        mcon_end     0.06 \
        pin_overlap  0.26 \
        far_feed     2.0 \
        res_gap      0.48 \
        res_ring     0.48 \
        via2         0.28 \
        via2_end     0.045 \
        via2_cover   0.025 \
        mim_via      0.1 \
        mim_space    1.34 \
        wide_space   0.4 \
        stack        1.0 \
        via3         0.32 \
        stack_pitch  0.5 \
    ]

    # Outer edge to outer edge of two well groups, in microns
    variable well_gaps [dict create \
        sub,sub    0.3 \
        sub,well   0.3 \
        iso,sub    0.3 \
        well,well  1.27 \
        iso,well   4.1 \
        iso,iso    5.5 \
    ]
}

proc layout::um {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc layout::rule {name} {
    variable rules
    return [um [dict get $rules $name]]
}

proc layout::fail {message} {
    error "layout: $message"
}

# Least distance between two metal1 verticals of different nets side by
# side, where either may widen to its via pad
proc layout::pitch {} {
    return [expr {([rule pad] + [rule vertical]) / 2 + [rule space]}]
}

# Boxes are {x1 y1 x2 y2} in internal units

proc layout::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc layout::move {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc layout::union {boxes} {
    set result {}
    foreach box $boxes {
        if {$result eq ""} {
            set result $box
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $box a1 b1 a2 b2
        set result [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
            [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $result
}

proc layout::touches {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b a1 b1 a2 b2
    return [expr {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2}]
}

proc layout::distance {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b a1 b1 a2 b2
    set dx [expr {max(0, $a1 - $x2, $x1 - $a2)}]
    set dy [expr {max(0, $b1 - $y2, $y1 - $b2)}]
    return [expr {hypot($dx, $dy)}]
}

proc layout::mean {values} {
    return [expr {round([tcl::mathop::+ {*}$values] / double([llength $values]))}]
}

# Netlist

proc layout::number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is '$text'; only plain numbers in microns are read"
    }
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc layout::read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text "\n"] {
        regsub {\s;.*$|\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        regsub -all {\s*=\s*} $line {=} line
        lappend lines $line
    }
    return $lines
}

# Every subcircuit of the files by its name in lower case, with its ports
# and element lines; the first definition of a name counts
proc layout::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set inside ""
        foreach line [read_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$inside eq ""} {
                if {$keyword eq ".subckt"} {
                    set inside [string tolower [lindex $words 1]]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports $word
                    }
                    set elements {}
                }
                continue
            }
            if {$keyword eq ".ends"} {
                if {![dict exists $subckts $inside]} {
                    dict set subckts $inside [dict create ports $ports elements $elements]
                }
                set inside ""
                continue
            }
            lappend elements $words
        }
    }
    return $subckts
}

proc layout::read_subckt {paths cell} {
    set subckts [read_subckts $paths]
    if {![dict exists $subckts [string tolower $cell]]} {
        fail "no subcircuit $cell in [join $paths {, }]"
    }
    set devices [dict create]
    expand $subckts $cell "" {} devices
    set ports [dict get $subckts [string tolower $cell] ports]
    return [dict create ports $ports devices $devices stacks [stack_nets $ports $devices]]
}

# Devices of one subcircuit into the dict named by variable, instances of
# other subcircuits flattened. Inside an instance Xx1 the net n becomes
# Xx1/n and the device XM1 becomes Xx1/XM1.
proc layout::expand {subckts cell prefix bound variable} {
    upvar 1 $variable devices
    if {[regexp -all / $prefix] > 20} {
        fail "$prefix holds itself"
    }
    foreach words [dict get $subckts [string tolower $cell] elements] {
        set name $prefix[lindex $words 0]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
            fail "$cell: $name is neither a kit device nor a subcircuit instance"
        }
        set plain {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        set nodes [lmap node [lrange $plain 0 end-1] {
            expr {[dict exists $bound $node] ? [dict get $bound $node] : "$prefix$node"}
        }]

        if {[dict exists $subckts [string tolower $model]]} {
            foreach key {m mult} {
                if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                    fail "$cell: $name repeats $model, which is drawn only once"
                }
            }
            set ports [dict get $subckts [string tolower $model] ports]
            if {[llength $ports] != [llength $nodes]} {
                fail "$cell: $name connects [llength $nodes] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            expand $subckts $model $name/ $inner devices
            continue
        }
        if {[regexp {^sky130_fd_pr__([np])fet_} $model -> polarity]} {
            dict set devices $name [mos_device $cell $name $model $polarity $nodes $parameters]
        } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
            dict set devices $name [resistor_device $cell $name $model $nodes $parameters]
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict set devices $name [capacitor_device $cell $name $model $nodes $parameters]
        } else {
            fail "$cell: $name uses $model, which is neither a kit device that we draw nor a subcircuit"
        }
    }
}

proc layout::sizes {cell name parameters keys} {
    set values {}
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            fail "$cell: $name has no $key"
        }
        lappend values [number [dict get $parameters $key] "$key of $name"]
    }
    return $values
}

proc layout::drawable {cell name model} {
    if {[info commands ::sky130::${model}_draw] eq ""} {
        fail "$cell: the kit has no generator for $model ($name)"
    }
}

proc layout::mos_device {cell name model polarity nodes parameters} {
    if {[llength $nodes] != 4} {
        fail "$cell: $name needs drain, gate, source and body"
    }
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters {w l}] w l
    set device [dict create kind mos model $model type $polarity \
        d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3] \
        w $w l $l m 1 nf 1]
    foreach key {m nf} {
        if {[dict exists $parameters $key]} {
            set value [number [dict get $parameters $key] "$key of $name"]
            if {$value != int($value) || $value < 1} {
                fail "$cell: $key of $name must be a whole number"
            }
            dict set device $key [expr {int($value)}]
            dict set device ${key}_given 1
        }
    }
    return $device
}

proc layout::single {cell name parameters} {
    foreach key {m mult nf} {
        if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
            fail "$cell: $name has $key=[dict get $parameters $key]; only one device is drawn"
        }
    }
}

# The kit draws a high-resistance poly resistor in a few fixed widths, each
# its own model, so W picks the model.
proc layout::resistor_device {cell name model nodes parameters} {
    if {[llength $nodes] != 3} {
        fail "$cell: $name needs two ends and a body"
    }
    single $cell $name $parameters
    if {[regexp {_(\d)p(\d\d)$} $model -> whole part]} {
        set w $whole.$part
    } else {
        lassign [sizes $cell $name $parameters w] w
        set model ${model}_[string map {. p} [format %.2f $w]]
    }
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters l] l
    if {abs($l * 100 - round($l * 100)) > 1e-6} {
        fail "$cell: l of $name is $l; lengths are drawn on a 0.01 um grid"
    }
    return [dict create kind res model $model a [lindex $nodes 0] b [lindex $nodes 1] \
        body [lindex $nodes 2] w $w l $l]
}

proc layout::capacitor_device {cell name model nodes parameters} {
    if {[llength $nodes] != 2} {
        fail "$cell: $name needs a top and a bottom plate"
    }
    single $cell $name $parameters
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters {w l}] w l
    return [dict create kind cap model $model top [lindex $nodes 0] bottom [lindex $nodes 1] w $w l $l]
}

# The nets of the terminals of every device
proc layout::terminals {device} {
    switch [dict get $device kind] {
        mos {set keys {d g s b}}
        res {set keys {a b body}}
        cap {set keys {top bottom}}
    }
    return [lmap key $keys {dict get $device $key}]
}

# A capacitor's top plate is drawn on metal4, which the channels never
# reach, so it must meet one resistor end and nothing else. That end gets a
# via stack up to metal4.
proc layout::stack_nets {ports devices} {
    set stacks [dict create]
    dict for {name device} $devices {
        if {[dict get $device kind] ne "cap"} {
            continue
        }
        set top [dict get $device top]
        set uses 0
        set ends 0
        dict for {other part} $devices {
            set nets [terminals $part]
            incr uses [llength [lsearch -all -exact $nets $top]]
            switch [dict get $part kind] {
                res {set reach [lrange $nets 0 1]}
                mos {set reach [list [dict get $part d] [dict get $part s]]}
                default {set reach {}}
            }
            incr ends [llength [lsearch -all -exact $reach $top]]
        }
        if {$uses != 2 || $ends != 1 || $top in $ports} {
            fail "the top plate of $name ($top) must meet exactly one resistor end or one transistor's drain or source, and nothing else"
        }
        dict set stacks $top $name
    }
    return $stacks
}

# Placement

proc layout::members {group} {
    return [lsearch -all -inline -not -exact [lrange $group 1 end] |]
}

proc layout::read_placement {path circuit} {
    set channel [open $path]
    set text {}
    foreach line [split [read $channel] "\n"] {
        if {[string index [string trim $line] 0] ne "#"} {
            append text $line "\n"
        }
    }
    close $channel
    if {[catch {dict size $text}]} {
        fail "$path is not a list of keys and values"
    }
    set placement [dict merge [dict create fingers {} supply {} segments {} capacitors {}] $text]
    foreach key [dict keys $placement] {
        if {$key ni {substrate supply rows fingers segments capacitors}} {
            fail "$path: unknown key $key"
        }
    }
    foreach key {substrate rows} {
        if {![dict exists $placement $key]} {
            fail "$path names no $key"
        }
    }

    # A member written ?NAME is placed only where the netlist has it, such as
    # a device that a size set of zero fingers leaves out. A group left with
    # no device that way is dropped.
    set rows {}
    foreach row [dict get $placement rows] {
        set kept {}
        foreach group $row {
            set entries [list [lindex $group 0]]
            set left_out 0
            foreach entry [lrange $group 1 end] {
                if {[string index $entry 0] eq "?"} {
                    set entry [string range $entry 1 end]
                    if {![dict exists $circuit devices $entry]} {
                        incr left_out
                        continue
                    }
                }
                lappend entries $entry
            }
            if {$left_out > 0 && [llength [members $entries]] == 0} {
                continue
            }
            lappend kept $entries
        }
        lappend rows $kept
    }
    dict set placement rows $rows

    set placed {}
    foreach row [dict get $placement rows] {
        foreach group $row {
            if {[llength [members $group]] == 0} {
                fail "$path: group [lindex $group 0] holds no device"
            }
            foreach member [members $group] {
                if {![dict exists $circuit devices $member]} {
                    fail "$path: $member is not in the netlist"
                }
                if {[kind $circuit $member] eq "cap"} {
                    fail "$path: $member is a capacitor, which goes under capacitors"
                }
                if {$member in $placed} {
                    fail "$path: $member is placed twice"
                }
                lappend placed $member
            }
        }
    }
    if {[dict size [dict get $placement capacitors]] > 1} {
        fail "$path: only one capacitor can lie over the rows"
    }
    dict for {member align} [dict get $placement capacitors] {
        if {![dict exists $circuit devices $member] || [kind $circuit $member] ne "cap"} {
            fail "$path: $member is not a capacitor of the netlist"
        }
        if {$align ni {bottom middle top}} {
            fail "$path: $member is aligned '$align', not bottom, middle or top"
        }
        lappend placed $member
    }
    foreach member [dict keys [dict get $circuit devices]] {
        if {$member ni $placed} {
            fail "$path: $member is not placed"
        }
    }
    foreach key {fingers segments} {
        dict for {member count} [dict get $placement $key] {
            if {![string is integer -strict $count] || $count < 1} {
                fail "$path: $key of $member must be a whole number"
            }
        }
    }
    dict for {member count} [dict get $placement segments] {
        if {![dict exists $circuit devices $member] || [kind $circuit $member] ne "res"} {
            fail "$path: $member has segments but is not a resistor"
        }
    }
    return $placement
}

proc layout::kind {circuit name} {
    return [dict get $circuit devices $name kind]
}

# Kit devices

# Split the total width into fingers on the grid so that the device comes
# out near square
proc layout::finger_count {device} {
    variable scale
    set total [expr {double([dict get $device w]) * [dict get $device m]}]
    set length [dict get $device l]
    set best 0
    set best_cost 0
    for {set count [dict get $device m]} {$count <= 64} {incr count [dict get $device m]} {
        set finger [expr {$total / $count}]
        if {$finger < 0.42} {
            break
        }
        if {abs($finger * $scale - round($finger * $scale)) > 1e-6} {
            continue
        }
        set width [expr {$count * ($length + 0.33) + 0.3}]
        set height [expr {$finger + 0.7}]
        set cost [expr {max($width / $height, $height / $width)}]
        if {$best == 0 || $cost < $best_cost} {
            set best $count
            set best_cost $cost
        }
    }
    if {$best == 0} {
        fail "no finger count suits w=[dict get $device w] m=[dict get $device m]"
    }
    return $best
}

proc layout::read_mag {path} {
    set channel [open $path]
    set layer ""
    set shapes [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $shapes
}

# The pieces of a layer that touch a contact, merged into one box with it
proc layout::around {shapes layer contact} {
    set boxes [list $contact]
    if {[dict exists $shapes $layer]} {
        foreach box [dict get $shapes $layer] {
            if {[touches $box $contact]} {
                lappend boxes $box
            }
        }
    }
    return [union $boxes]
}

# The kit generator draws every gate contact on top, and the device is read
# back from its .mag for the contacts that the routing lands on. Cells are
# named by size, because the kit's gencell hash names collide often enough
# to draw two devices into one cell.
proc layout::device_cell {device fingers outdir} {
    variable cells
    variable scale
    set model [dict get $device model]
    set total [expr {[dict get $device w] * [dict get $device m]}]
    set finger [expr {round($total * $scale / $fingers) / double($scale)}]
    if {abs($finger * $fingers - $total) > 0.01 * $total} {
        fail "$fingers fingers of $model put w=$total off the grid"
    }
    set length [dict get $device l]
    set name [format %s_w%s_l%s_f%d [string map {sky130_fd_pr__ {}} $model] \
        [string map {. p} $finger] [string map {. p} $length] $fingers]
    if {[info exists cells($name)]} {
        return $cells($name)
    }

    set parameters [magic::gencell_defaults $model sky130 [dict create \
        w $finger l $length nf $fingers m 1 guard 0 topc 1 botc 0 min_allc 0]]
    set parameters [sky130::${model}_check $parameters]
    if {abs([dict get $parameters w] - $finger) > 1e-9 || abs([dict get $parameters l] - $length) > 1e-9} {
        fail "the kit's generator takes $model at w=[dict get $parameters w] l=[dict get $parameters l], not w=$finger l=$length"
    }
    write_device $name $model $parameters $outdir
    set shapes [read_mag [file join $outdir $name.mag]]

    set all {}
    set core {}
    dict for {layer boxes} $shapes {
        if {$layer eq "checkpaint"} {
            continue
        }
        lappend all {*}$boxes
        if {$layer ni {nwell pwell}} {
            lappend core {*}$boxes
        }
    }
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {
            foreach contact [dict get $shapes $layer] {
                lappend stripes [around $shapes metal1 $contact]
            }
        }
    }
    set pads {}
    foreach contact [dict get $shapes polycont] {
        lappend pads [list [around $shapes metal1 $contact] \
            [around $shapes poly $contact] [around $shapes locali $contact] $contact]
    }
    set info [dict create cell $name bbox [union $all] core [union $core] \
        stripes [lsort -integer -index 0 $stripes] pads [lsort -integer -index {0 0} $pads]]

    # Metal1 of the device and its pins across x
    set half_wire [expr {[rule vertical] / 2}]
    lassign [dict get [strap $info] metal] low - high
    foreach stripe $stripes {
        set center [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2}]
        set low [expr {min($low, $center - $half_wire)}]
        set high [expr {max($high, $center + $half_wire)}]
    }
    dict set info metal [list $low $high]
    set cells($name) $info
    return $info
}

# Poly and li join the gate contacts of all fingers, which sit closer than
# poly spacing on short gates. Metal1 runs over the whole device where it
# clears the source and drain stripes, so the gate can leave anywhere along it.
proc layout::strap {info} {
    set pads [dict get $info pads]
    set metal [union [lmap pad $pads {lindex $pad 0}]]
    set poly [union [lmap pad $pads {lindex $pad 1}]]
    set local [union [lmap pad $pads {lindex $pad 2}]]
    set contacts [union [lmap pad $pads {lindex $pad 3}]]
    set surround [um [dict get $sky130::ruleset poly_surround]]
    lset poly 1 [expr {[lindex $contacts 1] - $surround}]
    lset poly 3 [expr {[lindex $contacts 3] + $surround}]
    set top [lindex [union [dict get $info stripes]] 3]
    if {[lindex $metal 1] - $top >= [rule space]} {
        lset metal 0 [lindex [dict get $info core] 0]
        lset metal 2 [lindex [dict get $info core] 2]
    }
    return [dict create metal $metal poly $poly local $local]
}

# Lengths of the segments of a resistor on a 0.01 um grid, which keeps the
# kit's body, centred on its origin, on Magic's grid
proc layout::segment_lengths {length count} {
    set total [expr {round($length * 100)}]
    set base [expr {$total / $count}]
    set extra [expr {$total % $count}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths [expr {($base + ($index < $extra)) / 100.0}]
    }
    return $lengths
}

proc layout::write_device {name model parameters outdir} {
    cellname create $name
    pushstack $name
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters
    popstack
    cellname filepath $name $outdir
    writeall force $name
}

proc layout::shapes_box {shapes} {
    set all {}
    dict for {layer boxes} $shapes {
        if {$layer ne "checkpaint"} {
            lappend all {*}$boxes
        }
    }
    return [union $all]
}

# One segment of a resistor, with the metal1 of its two heads, bottom first
proc layout::resistor_cell {model width length outdir} {
    variable cells
    set name [format %s_l%s [string map {sky130_fd_pr__ {}} $model] [string map {. p} [format %g $length]]]
    if {[info exists cells($name)]} {
        return $cells($name)
    }
    set parameters [magic::gencell_defaults $model sky130 [dict create l $length nx 1 m 1 guard 0]]
    set parameters [sky130::${model}_check $parameters]
    if {abs([dict get $parameters w] - $width) > 1e-9 || abs([dict get $parameters l] - $length) > 1e-9} {
        fail "the kit's generator takes $model at w=[dict get $parameters w] l=[dict get $parameters l], not w=$width l=$length"
    }
    write_device $name $model $parameters $outdir
    set shapes [read_mag [file join $outdir $name.mag]]

    set bbox [shapes_box $shapes]
    set heads {}
    foreach below {1 0} {
        set boxes {}
        foreach box [concat [dict get $shapes metal1] [dict get $shapes viali]] {
            if {([lindex $box 3] <= 0) == $below} {
                lappend boxes $box
            }
        }
        lappend heads [union $boxes]
    }
    set half_wire [expr {[rule vertical] / 2}]
    set center [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set metal [list [expr {min([lindex $heads 0 0], $center - $half_wire)}] \
        [expr {max([lindex $heads 0 2], $center + $half_wire)}]]
    set cells($name) [dict create cell $name bbox $bbox core $bbox heads $heads metal $metal]
    return $cells($name)
}

# The kit's capacitor, with the plates read back. Its bottom plate reaches
# metal4 too, through a column of via3 on the right, which nothing here uses.
proc layout::capacitor_cell {device outdir} {
    variable cells
    set model [dict get $device model]
    set w [dict get $device w]
    set l [dict get $device l]
    set name [format %s_w%s_l%s [string map {sky130_fd_pr__ {}} $model] [string map {. p} $w] [string map {. p} $l]]
    if {[info exists cells($name)]} {
        return $cells($name)
    }

    # The kit's dialog stops at 30 um, a limit that neither rule deck has,
    # so the schematic's size is passed through its check.
    set parameters [magic::gencell_defaults $model sky130 [dict create w $w l $l wmax $w lmax $l]]
    set parameters [sky130::${model}_check $parameters]
    if {abs([dict get $parameters w] - $w) > 1e-9 || abs([dict get $parameters l] - $l) > 1e-9} {
        fail "the kit's generator takes $model at w=[dict get $parameters w] l=[dict get $parameters l], not w=$w l=$l"
    }
    write_device $name $model $parameters $outdir
    pushstack $name
    set fixed [property FIXED_BBOX]
    popstack
    set shapes [read_mag [file join $outdir $name.mag]]

    set bbox [shapes_box $shapes]
    set contact [union [dict get $shapes mimcapcontact]]
    set top [around $shapes metal4 $contact]
    set column [dict get $shapes via3]
    foreach box [dict get $shapes metal4] {
        if {![touches $box $contact]} {
            lappend column $box
        }
    }
    # Magic places a cell by the fixed box that the kit gives it
    set origin [lrange [expr {$fixed eq "" ? $bbox : $fixed}] 0 1]
    set cells($name) [dict create cell $name bbox $bbox origin $origin capm [union [dict get $shapes mimcap]] \
        plate [union [dict get $shapes metal3]] top $top column [union $column]]
    return $cells($name)
}

# Well groups

# A group is drawn as sub (nfets on the substrate, p-tap ring), well (pfets,
# own n-well with n-tap ring on the body) or iso (nfets on another body,
# p-well in a deep n-well whose ring is tied to the supply).
proc layout::group_kind {circuit placement name members} {
    set sort {}
    foreach member $members {
        set device [dict get $circuit devices $member]
        if {[dict get $device kind] eq "res"} {
            set this [list r [dict get $device body]]
        } else {
            set this [list [dict get $device type] [dict get $device b]]
        }
        if {$sort eq ""} {
            set sort $this
        } elseif {$this ne $sort} {
            fail "group $name mixes device types or bodies ($member)"
        }
    }
    lassign $sort type body
    if {$type eq "p"} {
        return [list well $body $body]
    }
    if {$body eq [dict get $placement substrate]} {
        return [list sub $body $body]
    }
    if {$type eq "r"} {
        fail "group $name: a resistor body must be the substrate"
    }
    set supply [dict get $placement supply]
    if {$supply eq ""} {
        fail "group $name needs a deep n-well, so the placement must name its supply"
    }
    return [list iso $body $supply]
}

# Pins are dicts: net, kind (sd, gate, tap, feed or plate), x, y where the
# metal1 starts, end of the stripe, side (down when the pin enters its
# channel from the row above), the x range that a gate or tap may move in,
# and row.
proc layout::pin {net kind x y args} {
    return [dict merge [dict create net $net kind $kind x $x y $y end $y low $x high $x] [dict create {*}$args]]
}

# Devices in a line inside their tap ring, with the origin at the lower left
# of the outer edge. Sources and drains leave downwards, gates and taps
# upwards. A | between two devices leaves room for one feedthrough.
# Members of a group as pairs of a device and the feedthrough slots (|)
# just before it
proc layout::slotted {group} {
    set result {}
    set slots 0
    foreach member [lrange $group 1 end] {
        if {$member eq "|"} {
            incr slots
            continue
        }
        lappend result $member $slots
        set slots 0
    }
    return $result
}

# The offset dx of a device whose metal starts at start, pushed right where
# slots must fit between it and the metal edge of the device before
proc layout::past_slots {dx metal_edge start slots} {
    if {$slots == 0} {
        return $dx
    }
    set room [expr {[rule pad] + 2 * [rule space] + ($slots - 1) * [pitch]}]
    return [expr {max($dx, $metal_edge + $room - $start)}]
}

proc layout::build_group {circuit placement group outdir} {
    set name [lindex $group 0]
    if {[kind $circuit [lindex [members $group] 0]] eq "res"} {
        return [build_resistor_group $circuit $placement $group $outdir]
    }
    lassign [group_kind $circuit $placement $name [members $group]] kind body well

    set devices {}
    set core_edge {}
    set metal_edge {}
    foreach {member slots} [slotted $group] {
        set device [dict get $circuit devices $member]
        if {[dict exists $placement fingers $member]} {
            set fingers [dict get $placement fingers $member]
        } elseif {[dict exists $device nf_given]} {
            # The schematic's fingers are kept, so that every finger is as
            # wide as the simulated one; the models are binned in w.
            set fingers [expr {[dict get $device nf] * [dict get $device m]}]
        } else {
            set fingers [finger_count $device]
        }
        set info [device_cell $device $fingers $outdir]
        lassign [dict get $info core] c1 c2 c3 c4
        lassign [dict get $info metal] m1 m2
        set dx [expr {$core_edge eq "" ? -$c1 : $core_edge + [rule device_gap] - $c1}]
        set dx [past_slots $dx $metal_edge $m1 $slots]
        lappend devices [dict create name $member info $info dx $dx dy [expr {-$c2}]]
        set core_edge [expr {$c3 + $dx}]
        set metal_edge [expr {$m2 + $dx}]
    }
    set content [union [lmap placed $devices {
        move [dict get $placed info core] [dict get $placed dx] [dict get $placed dy]
    }]]

    # Tap ring on its centre line, then the wells
    set half [rule tap_half]
    lassign $content x1 y1 x2 y2
    set ring [list [expr {$x1 - [rule ring_x] - $half}] [expr {$y1 - [rule ring_y] - $half}] \
        [expr {$x2 + [rule ring_x] + $half}] [expr {$y2 + [rule ring_y] + $half}]]
    set deep {}
    switch $kind {
        sub {
            set outer [grow $ring $half]
        }
        well {
            set outer [grow $ring [rule nwell_ring]]
        }
        iso {
            set deep [grow $ring [expr {$half + [rule iso_gap] + [rule dnwell_in]}]]
            set outer [grow $deep [rule dnwell_out]]
        }
    }

    set sx [expr {-[lindex $outer 0]}]
    set sy [expr {-[lindex $outer 1]}]
    set devices [lmap placed $devices {
        dict incr placed dx $sx
        dict incr placed dy $sy
        set placed
    }]
    set ring [move $ring $sx $sy]
    set outer [move $outer $sx $sy]
    if {$deep ne ""} {
        set deep [move $deep $sx $sy]
    }

    # Pins, and the metal1 that feedthroughs keep clear of. Stripes on a
    # capacitor's top plate get no pin: a metal2 bar across the middle of the
    # device joins them and carries the via stack.
    set pins {}
    set metal {}
    set plated {}
    set half_wire [expr {[rule vertical] / 2}]
    foreach placed $devices {
        set device [dict get $circuit devices [dict get $placed name]]
        set info [dict get $placed info]
        set dx [dict get $placed dx]
        set dy [dict get $placed dy]
        set index 0
        foreach stripe [dict get $info stripes] {
            set net [dict get $device [expr {$index % 2 ? "d" : "s"}]]
            lassign [move $stripe $dx $dy] s1 s2 s3 s4
            if {[dict exists $circuit stacks $net]} {
                dict lappend plated $net [list $s1 $s2 $s3 $s4]
            } else {
                lappend pins [pin $net sd [expr {($s1 + $s3) / 2}] $s2 end $s4 side down]
            }
            incr index
        }
        lassign [move [dict get [strap $info] metal] $dx $dy] m1 m2 m3 m4
        set center [expr {($m1 + $m3) / 2}]
        set low [expr {$m1 + $half_wire}]
        set high [expr {$m3 - $half_wire}]
        if {$low > $high} {
            set low $center
            set high $center
        }
        lappend pins [pin [dict get $device g] gate $center $m2 end $m4 side up low $low high $high]
        lappend metal [lmap x [dict get $info metal] {expr {$x + $dx}}]
    }
    lassign $ring r1 - r3 r4
    lappend pins [pin $body tap $r1 $r4 side up low $r1 high $r3]

    set stacks {}
    set bars {}
    set vias {}
    dict for {net stripes} $plated {
        lassign [plate_bar $stripes "$net in group $name"] bar centers
        lappend bars $bar
        lappend vias {*}$centers
        lappend stacks [dict create net $net head $bar from metal2]
    }

    return [dict create name $name kind $kind body $body well $well devices $devices \
        ring $ring deep $deep outer $outer core [grow $ring $half] metal $metal \
        width [lindex $outer 2] height [lindex $outer 3] pins $pins stacks $stacks bars $bars vias $vias]
}

# The metal2 bar across the middle of a transistor's stripes on a top-plate
# net, reaching a pad beyond the outer stripes and at least a via stack wide,
# as {bar {via centre ...}}; what names the stripes in a failure
proc layout::plate_bar {stripes what} {
    if {[llength $stripes] == 0} {
        fail "no stripes of $what for a bar"
    }
    set low [tcl::mathfunc::max {*}[lmap stripe $stripes {lindex $stripe 1}]]
    set high [tcl::mathfunc::min {*}[lmap stripe $stripes {lindex $stripe 3}]]
    if {$high - $low < [rule via]} {
        fail "the stripes of $what do not overlap enough for a bar"
    }
    set y [expr {($low + $high) / 2}]
    set half_bar [expr {[rule stack] / 2}]
    set centers [lmap stripe $stripes {expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2}}]
    set left [expr {[tcl::mathfunc::min {*}$centers] - [rule pad]}]
    set right [expr {[tcl::mathfunc::max {*}$centers] + [rule pad]}]
    set short [expr {[rule stack] - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2}]
        set right [expr {$right + $short / 2}]
    }
    return [list [list $left [expr {$y - $half_bar}] $right [expr {$y + $half_bar}]] \
        [lmap center $centers {list $center $y}]]
}

# Resistors as bars in a line inside a p-tap ring, each one cut into
# segments in series whose joined ends alternate. The first end of a
# resistor is at the top of its first bar, and the second is at the top of
# its last where the count is even. In the top row the group is turned
# over, so that its ends face the rows below. An end on a capacitor's top
# plate gets a via stack in place of a pin.
proc layout::build_resistor_group {circuit placement group outdir} {
    set name [lindex $group 0]
    lassign [group_kind $circuit $placement $name [members $group]] kind body well

    set devices {}
    set core_edge {}
    set metal_edge {}
    foreach {member slots} [slotted $group] {
        set device [dict get $circuit devices $member]
        set count 1
        if {[dict exists $placement segments $member]} {
            set count [dict get $placement segments $member]
        }
        set bars {}
        foreach length [segment_lengths [dict get $device l] $count] {
            set info [resistor_cell [dict get $device model] [dict get $device w] $length $outdir]
            lassign [dict get $info core] c1 c2 c3
            set dx [expr {$core_edge eq "" ? -$c1 : $core_edge + [rule res_gap] - $c1}]
            if {[llength $bars] == 0} {
                set dx [past_slots $dx $metal_edge [lindex [dict get $info metal] 0] $slots]
            }
            lappend bars [dict create info $info dx $dx dy [expr {-$c2}]]
            set core_edge [expr {$c3 + $dx}]
        }
        set last [lindex $bars end]
        set metal_edge [expr {[lindex [dict get $last info metal] 1] + [dict get $last dx]}]
        lappend devices [dict create name $member bars $bars dx 0 dy 0]
    }
    set content [union [concat {*}[lmap placed $devices {
        lmap bar [dict get $placed bars] {
            move [dict get $bar info core] [dict get $bar dx] [dict get $bar dy]
        }
    }]]]

    set half [rule tap_half]
    set ring [grow $content [expr {[rule res_ring] + $half}]]
    set outer [grow $ring $half]
    set sx [expr {-[lindex $outer 0]}]
    set sy [expr {-[lindex $outer 1]}]
    set ring [move $ring $sx $sy]
    set outer [move $outer $sx $sy]

    set pins {}
    set metal {}
    set stacks {}
    set shifted {}
    set up [expr {$group ni [lindex [dict get $placement rows] end]}]
    foreach placed $devices {
        dict incr placed dx $sx
        dict incr placed dy $sy
        set device [dict get $circuit devices [dict get $placed name]]
        set heads {}
        foreach bar [dict get $placed bars] {
            set dx [expr {[dict get $bar dx] + $sx}]
            set dy [expr {[dict get $bar dy] + $sy}]
            lappend heads [lmap head [dict get $bar info heads] {move $head $dx $dy}]
        }
        set jumpers {}
        for {set index 1} {$index < [llength $heads]} {incr index} {
            set side [expr {($up + $index) % 2}]
            lappend jumpers [union [list [lindex $heads $index-1 $side] [lindex $heads $index $side]]]
        }
        dict set placed jumpers $jumpers
        lappend shifted $placed

        # With an odd count the ends lie on opposite sides, and a via stack
        # takes the one away from the channel
        set keys {a b}
        if {[dict exists $circuit stacks [dict get $device a]]} {
            set keys {b a}
        }
        set last_side [expr {($up + [llength $heads]) % 2}]
        foreach key $keys head [list [lindex $heads 0 $up] [lindex $heads end $last_side]] side [list $up $last_side] {
            set net [dict get $device $key]
            lassign $head h1 h2 h3 h4
            set x [expr {($h1 + $h3) / 2}]
            if {[dict exists $circuit stacks $net]} {
                lappend stacks [dict create net $net head $head]
            } elseif {$side == 0} {
                lappend pins [pin $net sd $x $h2 end $h4 side down]
            } else {
                lappend pins [pin $net gate $x $h2 end $h4 side up]
            }
        }
        set first [lindex [dict get $placed bars] 0]
        set last [lindex [dict get $placed bars] end]
        lappend metal [list [expr {[lindex [dict get $first info metal] 0] + [dict get $first dx] + $sx}] \
            [expr {[lindex [dict get $last info metal] 1] + [dict get $last dx] + $sx}]]
    }
    lassign $ring r1 r2 r3 r4
    if {$up} {
        lappend pins [pin $body tap $r1 $r4 side up low $r1 high $r3]
    } else {
        lappend pins [pin $body tap $r1 $r2 side down low $r1 high $r3]
    }

    return [dict create name $name kind $kind body $body well $well devices $shifted \
        ring $ring deep {} outer $outer core [grow $ring $half] metal $metal \
        width [lindex $outer 2] height [lindex $outer 3] pins $pins stacks $stacks]
}

# Neighbours in a row whose wells share a net merge. Two n-wells abut, and
# two deep n-wells share one ring with an n-well wall between their p-wells.
# Across a channel they keep the full spacing.
proc layout::well_gap {a b {abut 1}} {
    variable well_gaps
    set kinds [lsort [list [dict get $a kind] [dict get $b kind]]]
    if {$abut && [dict get $a well] eq [dict get $b well]} {
        if {$kinds eq {well well}} {
            return 0
        }
        if {$kinds eq {iso iso}} {
            return [expr {[rule wall] - 2 * ([rule dnwell_in] + [rule dnwell_out])}]
        }
    }
    return [um [dict get $well_gaps [join $kinds ,]]]
}

# Groups along a row. A group keeps the full gap to every earlier group
# outside the run of merged wells that it joins.
proc layout::place_groups {circuit placement entries outdir} {
    set groups {}
    set run 0
    foreach entry $entries {
        set group [build_group $circuit $placement $entry $outdir]
        set x 0
        if {[llength $groups] > 0} {
            set previous [lindex $groups end]
            if {[well_gap $previous $group] != [well_gap $previous $group 0]} {
                set x [expr {[dict get $previous x] + [dict get $previous width] + [well_gap $previous $group]}]
            } else {
                set run [llength $groups]
            }
        }
        foreach other [lrange $groups 0 [expr {$run - 1}]] {
            set x [expr {max($x, [dict get $other x] + [dict get $other width] + [well_gap $other $group 0])}]
        }
        dict set group x $x
        lappend groups $group
    }
    return $groups
}

# One deep n-well for each run of isolated groups with one supply, with its
# tap ring and the walls between the p-wells
proc layout::deep_wells {groups} {
    set runs {}
    set run {}
    foreach group $groups {
        if {[dict get $group kind] ne "iso"} {
            if {$run ne ""} {
                lappend runs $run
            }
            set run {}
        } elseif {$run ne "" && [dict get [lindex $run end] well] eq [dict get $group well]} {
            lappend run $group
        } else {
            if {$run ne ""} {
                lappend runs $run
            }
            set run [list $group]
        }
    }
    if {$run ne ""} {
        lappend runs $run
    }

    set wells {}
    foreach run $runs {
        set deep [union [lmap group $run {move [dict get $group deep] [dict get $group x] 0}]]
        set walls {}
        foreach left [lrange $run 0 end-1] right [lrange $run 1 end] {
            lappend walls [list \
                [expr {[lindex [dict get $left core] 2] + [dict get $left x] + [rule iso_gap]}] [lindex $deep 1] \
                [expr {[lindex [dict get $right core] 0] + [dict get $right x] - [rule iso_gap]}] [lindex $deep 3]]
        }
        set pockets [lmap group $run {move [grow [dict get $group core] [rule iso_gap]] [dict get $group x] 0}]
        lassign [grow $deep [rule dnwell_tap]] t1 - t3 t4
        set net [dict get [lindex $run 0] well]
        lappend wells [dict create deep $deep walls $walls pockets $pockets \
            pin [pin $net tap $t1 $t4 side up low $t1 high $t3]]
    }
    return $wells
}

# Channel routing

# A pin that enters a channel from above must reach a track above that of
# any other net entering from below within one pitch.
proc layout::constraints {pin pins} {
    set pitch [pitch]
    set edges {}
    foreach other $pins {
        if {[dict get $other side] eq [dict get $pin side] || [dict get $other net] eq [dict get $pin net]} {
            continue
        }
        if {abs([dict get $other x] - [dict get $pin x]) >= $pitch} {
            continue
        }
        if {[dict get $pin side] eq "down"} {
            lappend edges [list [dict get $pin net] [dict get $other net]]
        } else {
            lappend edges [list [dict get $other net] [dict get $pin net]]
        }
    }
    return $edges
}

proc layout::acyclic {edges} {
    set below [dict create]
    set count [dict create]
    foreach edge [lsort -unique $edges] {
        lassign $edge upper lower
        dict lappend below $upper $lower
        dict incr count $lower
        dict incr count $upper 0
    }
    set ready [lmap net [dict keys $count] {expr {[dict get $count $net] == 0 ? $net : [continue]}}]
    set seen 0
    while {[llength $ready] > 0} {
        set ready [lassign $ready net]
        incr seen
        if {[dict exists $below $net]} {
            foreach lower [dict get $below $net] {
                dict incr count $lower -1
                if {[dict get $count $lower] == 0} {
                    lappend ready $lower
                }
            }
        }
    }
    return [expr {$seen == [dict size $count]}]
}

# The constraints that a pin at x adds to a channel, as a one-element list,
# or nothing where it comes within a pitch of a pin on its own side or
# closes a cycle of constraints
proc layout::fits {pin x pins edges} {
    set pitch [pitch]
    dict set pin x $x
    foreach other $pins {
        if {[dict get $other side] eq [dict get $pin side] && abs([dict get $other x] - $x) < $pitch} {
            return {}
        }
    }
    set added [constraints $pin $pins]
    if {[llength $added] && ![acyclic [concat $edges $added]]} {
        return {}
    }
    return [list $added]
}

# Take the x of each gate along its strap, and of each tap along the top of
# its ring, near the pins of its own net and away from those of other nets.
# Pins with the least room go first.
proc layout::settle_pins {pins} {
    set pitch [pitch]
    set chosen {}
    set movable {}
    foreach pin $pins {
        if {[dict get $pin low] == [dict get $pin high]} {
            lappend chosen $pin
        } else {
            lappend movable $pin
        }
    }
    set edges {}
    foreach pin $chosen {
        lappend edges {*}[constraints $pin $chosen]
    }
    set order [lsort -command {apply {{a b} {
        expr {([dict get $a high] - [dict get $a low]) - ([dict get $b high] - [dict get $b low])}
    }}} [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $movable]]

    foreach pin $order {
        set net [dict get $pin net]
        set low [dict get $pin low]
        set high [dict get $pin high]
        set own [lmap other $chosen {expr {[dict get $other net] eq $net ? [dict get $other x] : [continue]}}]
        set target [expr {[llength $own] ? [mean $own] : [dict get $pin x]}]
        set candidates [list $low $high [expr {max($low, min($high, $target))}]]
        foreach other $chosen {
            foreach offset [list 0 [expr {-$pitch}] $pitch] {
                set place [expr {[dict get $other x] + $offset}]
                if {$place >= $low && $place <= $high} {
                    lappend candidates $place
                }
            }
        }
        set best {}
        foreach place $candidates {
            set result [fits $pin $place $chosen $edges]
            if {$result eq ""} {
                continue
            }
            set added [lindex $result 0]
            set cost [expr {abs($place - $target) + [llength $added] * [um 10.0]}]
            if {$best eq "" || $cost < [lindex $best 1]} {
                set best [list $place $cost $added]
            }
        }
        if {$best eq ""} {
            fail "the [dict get $pin kind] of net $net in row [dict get $pin row] finds no room; reorder the devices"
        }
        lassign $best place - added
        dict set pin x $place
        lappend chosen $pin
        lappend edges {*}$added
    }
    return $chosen
}

# A net with pins in several channels crosses each row between them on a
# metal1 feedthrough, clear of the devices and taps of that row and as near
# to its pins as the constraints in both channels allow. Beyond the last pin
# there is always room.
proc layout::feedthroughs {rows channel_pins} {
    set pitch [pitch]
    set reach [dict create]
    set count [dict create]
    set c 0
    foreach pins $channel_pins {
        foreach pin $pins {
            set net [dict get $pin net]
            dict incr count $net
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $c)}] [expr {max($high, $c)}]]
            } else {
                dict set reach $net [list $c $c]
            }
        }
        incr c
    }
    set nets [lsort -command [list apply {{count a b} {
        expr {[dict get $count $b] - [dict get $count $a]}
    }} $count] [dict keys $reach]]

    set edges [lmap pins $channel_pins {
        concat {*}[lmap pin $pins {constraints $pin $pins}]
    }]
    set blocked [lmap row $rows {dict get $row blocked}]
    for {set c 1} {$c < [llength $channel_pins]} {incr c} {
        foreach pin [lindex $channel_pins $c] {
            if {[dict get $pin kind] eq "tap"} {
                set x [dict get $pin x]
                lset blocked [expr {$c - 1}] end+1 [list [expr {$x - $pitch + 1}] [expr {$x + $pitch - 1}]]
            }
        }
    }

    set feeds {}
    foreach net $nets {
        lassign [dict get $reach $net] first last
        for {set r $first} {$r < $last} {incr r} {
            set above [expr {$r + 1}]
            set nearby {}
            set candidates {}
            set far 0
            foreach c [list $r $above] {
                foreach pin [lindex $channel_pins $c] {
                    set x [dict get $pin x]
                    if {[dict get $pin net] eq $net} {
                        lappend nearby $x
                    }
                    lappend candidates $x [expr {$x - $pitch}] [expr {$x + $pitch}]
                    set far [expr {max($far, $x + $pitch)}]
                }
            }
            if {[llength $nearby] == 0} {
                foreach pins $channel_pins {
                    foreach pin $pins {
                        if {[dict get $pin net] eq $net} {
                            lappend nearby [dict get $pin x]
                        }
                    }
                }
            }
            set wanted [mean $nearby]
            set row_blocked [lindex $blocked $r]
            lappend candidates $wanted
            foreach range $row_blocked {
                lappend candidates [expr {[lindex $range 0] - 1}] [expr {[lindex $range 1] + 1}]
                set far [expr {max($far, [lindex $range 1] + 1)}]
            }
            lappend candidates $far

            set down [pin $net feed 0 0 side down row $r]
            set up [pin $net feed 0 0 side up row $r]
            set best {}
            foreach x [lsort -integer -unique $candidates] {
                if {$x < $pitch / 2} {
                    continue
                }
                set free 1
                foreach range $row_blocked {
                    if {$x >= [lindex $range 0] && $x <= [lindex $range 1]} {
                        set free 0
                        break
                    }
                }
                if {!$free} {
                    continue
                }
                set below_fit [fits $down $x [lindex $channel_pins $r] [lindex $edges $r]]
                set above_fit [fits $up $x [lindex $channel_pins $above] [lindex $edges $above]]
                if {$below_fit eq "" || $above_fit eq ""} {
                    continue
                }
                set added [expr {[llength [lindex $below_fit 0]] + [llength [lindex $above_fit 0]]}]
                set cost [expr {abs($x - $wanted) + $added * [um 0.5]}]
                if {$best eq "" || $cost < [lindex $best 1]} {
                    set best [list $x $cost [lindex $below_fit 0] [lindex $above_fit 0]]
                }
            }

            lassign $best x - below_edges above_edges
            lset blocked $r end+1 [list [expr {$x - $pitch + 1}] [expr {$x + $pitch - 1}]]
            lset edges $r [concat [lindex $edges $r] $below_edges]
            lset edges $above [concat [lindex $edges $above] $above_edges]
            dict set down x $x
            dict set up x $x
            lset channel_pins $r end+1 $down
            lset channel_pins $above end+1 $up
            lappend feeds [dict create net $net x $x row $r wanted $wanted]
        }
    }
    return [list $feeds $channel_pins]
}

# Tracks of one channel by the left-edge rule under the vertical
# constraints, one line for each net with line 0 on top
proc layout::assign_tracks {pins} {
    set pitch [pitch]
    set reach [expr {[rule via] / 2 + [rule track_end]}]
    set span [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }

    set above [dict create]
    foreach net [dict keys $span] {
        dict set above $net {}
    }
    foreach pin $pins {
        foreach edge [constraints $pin $pins] {
            dict lappend above [lindex $edge 1] [lindex $edge 0]
        }
    }

    set line [dict create]
    set left [dict keys $span]
    set index 0
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set free 1
            foreach upper [dict get $above $net] {
                if {![dict exists $line $upper] || [dict get $line $upper] >= $index} {
                    set free 0
                }
            }
            if {$free} {
                lappend ready [list $net {*}[dict get $span $net]]
            }
        }
        if {[llength $ready] == 0} {
            fail "nets [join $left {, }] block each other in one channel; reorder the devices"
        }
        set edge ""
        foreach entry [lsort -integer -index 1 $ready] {
            lassign $entry net low high
            if {$edge ne "" && $low - $reach < $edge + [rule space]} {
                continue
            }
            dict set line $net $index
            set edge [expr {$high + $reach}]
        }
        set left [lmap net $left {expr {[dict exists $line $net] ? [continue] : $net}}]
        incr index
    }
    return [dict create line $line lines $index span $span]
}

# Planning

# Rows of groups with their pins, then feedthroughs and tracks
proc layout::plan {circuit placement outdir} {
    set clearance [expr {[rule pad] / 2 + [rule space]}]
    set rows {}
    foreach entries [dict get $placement rows] {
        set r [llength $rows]
        set groups [place_groups $circuit $placement $entries $outdir]
        set wells [deep_wells $groups]
        set pins {}
        set blocked {}
        foreach group $groups {
            set gx [dict get $group x]
            foreach pin [dict get $group pins] {
                dict incr pin x $gx
                dict incr pin low $gx
                dict incr pin high $gx
                lappend pins $pin
            }
            foreach span [dict get $group metal] {
                lassign $span low high
                lappend blocked [list [expr {$low + $gx - $clearance + 1}] [expr {$high + $gx + $clearance - 1}]]
            }
        }
        foreach well $wells {
            lappend pins [dict get $well pin]
        }
        set pins [lmap pin $pins {dict set pin row $r}]
        lappend rows [dict create groups $groups wells $wells pins $pins blocked $blocked]
    }

    # Channel r lies below row r
    set channel_pins [lrepeat [expr {[llength $rows] + 1}] {}]
    foreach row $rows {
        foreach pin [dict get $row pins] {
            set c [expr {[dict get $pin row] + ([dict get $pin side] eq "up")}]
            lset channel_pins $c end+1 $pin
        }
    }
    set channel_pins [lmap pins $channel_pins {settle_pins $pins}]
    lassign [feedthroughs $rows $channel_pins] feeds channel_pins

    # The net of a bottom plate runs out past every pin in each channel it
    # is in, to the capacitor's contacts beyond the rows
    set plates [lsort -unique [lmap {name align} [dict get $placement capacitors] {
        dict get $circuit devices $name bottom
    }]]
    if {[llength $plates] > 0} {
        set far 0
        foreach pins $channel_pins {
            foreach pin $pins {
                set far [expr {max($far, [dict get $pin x])}]
            }
        }
        incr far [pitch]
        set channel_pins [lmap pins $channel_pins {
            set nets [lmap pin $pins {dict get $pin net}]
            foreach net $plates {
                if {$net in $nets} {
                    lappend pins [pin $net plate $far 0 side none row 0]
                }
            }
            set pins
        }]
    }
    set tracks [lmap pins $channel_pins {assign_tracks $pins}]
    return [dict create rows $rows channel_pins $channel_pins feeds $feeds tracks $tracks]
}

# A slot next to the device boundary nearest to each feedthrough that had
# to land far from its pins, for a second plan
proc layout::add_slots {placement plan} {
    set rows [dict get $placement rows]
    set added 0
    foreach feed [dict get $plan feeds] {
        set wanted [dict get $feed wanted]
        if {abs([dict get $feed x] - $wanted) <= [rule far_feed]} {
            continue
        }
        set r [dict get $feed row]
        set best {}
        set index 0
        foreach group [dict get [lindex [dict get $plan rows] $r] groups] {
            set spans [dict get $group metal]
            foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] next [lrange [dict get $group devices] 1 end] {
                set middle [expr {([lindex $left 1] + [lindex $right 0]) / 2 + [dict get $group x]}]
                if {$best eq "" || abs($middle - $wanted) < abs([lindex $best 0] - $wanted)} {
                    set best [list $middle $index [dict get $next name]]
                }
            }
            incr index
        }
        if {$best ne ""} {
            lassign $best - index member
            set group [lindex $rows $r $index]
            lset rows $r $index [linsert $group [lsearch -exact $group $member] |]
            incr added
        }
    }
    dict set placement rows $rows
    return [list $placement $added]
}

# Drawing

proc layout::paint_box {layer box} {
    box values {*}$box
    paint $layer
}

# The pad widens metal1 across the via, which needs more enclosure in one
# direction, so that the vertical can stop flush with the via.
proc layout::via {x y} {
    set half [expr {[rule via] / 2}]
    set side [expr {[rule pad] / 2}]
    paint_box metal1 [list [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]]
    paint_box via1 [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc layout::instance_name {name} {
    return [string map {/ _} $name]
}

proc layout::draw_group {group x y} {
    foreach placed [dict get $group devices] {
        if {[dict exists $placed bars]} {
            set index 0
            foreach bar [dict get $placed bars] {
                set info [dict get $bar info]
                lassign [dict get $info bbox] b1 b2
                set dx [expr {[dict get $bar dx] + [dict get $placed dx] + $x}]
                set dy [expr {[dict get $bar dy] + [dict get $placed dy] + $y}]
                box values [expr {$b1 + $dx}] [expr {$b2 + $dy}] [expr {$b1 + $dx}] [expr {$b2 + $dy}]
                getcell [dict get $info cell]
                identify [instance_name [dict get $placed name]]_[incr index]
            }
            foreach jumper [dict get $placed jumpers] {
                paint_box metal1 [move $jumper $x $y]
            }
            continue
        }
        set info [dict get $placed info]
        set dx [expr {[dict get $placed dx] + $x}]
        set dy [expr {[dict get $placed dy] + $y}]
        lassign [dict get $info bbox] b1 b2
        box values [expr {$b1 + $dx}] [expr {$b2 + $dy}] [expr {$b1 + $dx}] [expr {$b2 + $dy}]
        getcell [dict get $info cell]
        identify [instance_name [dict get $placed name]]
        set straps [strap $info]
        paint_box poly [move [dict get $straps poly] $dx $dy]
        paint_box locali [move [dict get $straps local] $dx $dy]
        paint_box metal1 [move [dict get $straps metal] $dx $dy]
    }
    if {[dict exists $group bars]} {
        foreach bar [dict get $group bars] {
            paint_box metal2 [move $bar $x $y]
        }
        foreach point [dict get $group vias] {
            via [expr {[lindex $point 0] + $x}] [expr {[lindex $point 1] + $y}]
        }
    }
    box values {*}[move [dict get $group ring] $x $y]
    if {[dict get $group kind] eq "well"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
}

# The p-wells are painted because Magic extracts the bodies inside a deep
# n-well on the n-well net otherwise.
proc layout::draw_deep_well {well y} {
    box values {*}[move [dict get $well deep] 0 $y]
    sky130::deep_nwell_draw
    foreach wall [dict get $well walls] {
        paint_box nwell [move $wall 0 $y]
    }
    foreach pocket [dict get $well pockets] {
        paint_box pwell [move $pocket 0 $y]
    }
}

# Metal1 from each pin to its track, vias and pads, and the track itself.
# Pins of one net that land close together share one via and one pad.
proc layout::draw_channel {pins tracks high bases} {
    set half_wire [expr {[rule vertical] / 2}]
    set half_via [expr {[rule via] / 2}]
    set track_pitch [expr {[rule via] + [rule space]}]
    set track_y [dict create]
    dict for {net line} [dict get $tracks line] {
        set y [expr {$high - $half_via - $line * $track_pitch}]
        dict set track_y $net $y
        lassign [dict get $tracks span $net] low high_x
        paint_box metal2 [list [expr {$low - $half_via - [rule track_end]}] [expr {$y - $half_via}] \
            [expr {$high_x + $half_via + [rule track_end]}] [expr {$y + $half_via}]]
    }

    set landing [dict create]
    foreach pin $pins {
        if {[dict get $pin kind] eq "plate"} {
            continue
        }
        set x [dict get $pin x]
        set net [dict get $pin net]
        set ty [dict get $track_y $net]
        dict lappend landing $net $x
        set base [lindex $bases [dict get $pin row]]
        set y [expr {[dict get $pin y] + $base}]
        set x1 [expr {$x - $half_wire}]
        set x2 [expr {$x + $half_wire}]
        switch [dict get $pin kind] {
            sd {
                set top [expr {min([dict get $pin end] + $base, $y + [rule pin_overlap])}]
                paint_box metal1 [list $x1 [expr {$ty - $half_via}] $x2 $top]
            }
            gate {
                paint_box metal1 [list $x1 $y $x2 [expr {$ty + $half_via}]]
            }
            tap {
                set cut [rule tap_half]
                paint_box mcon [list [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]]
                if {[dict get $pin side] eq "down"} {
                    paint_box metal1 [list $x1 [expr {$ty - $half_via}] $x2 [expr {$y + $cut + [rule mcon_end]}]]
                } else {
                    paint_box metal1 [list $x1 [expr {$y - $cut - [rule mcon_end]}] $x2 [expr {$ty + $half_via}]]
                }
            }
        }
    }

    dict for {net xs} $landing {
        set ty [dict get $track_y $net]
        set last {}
        foreach x [lsort -integer -unique $xs] {
            if {$last ne "" && $x - $last < [rule pad] + [rule space]} {
                paint_box metal1 [list $last [expr {$ty - $half_via}] $x [expr {$ty + $half_via}]]
            }
            if {$last eq "" || $x - $last >= [rule via] + [rule via_gap]} {
                via $x $ty
            } else {
                paint_box metal1 [list [expr {$x - [rule pad] / 2}] [expr {$ty - $half_via}] \
                    [expr {$x + [rule pad] / 2}] [expr {$ty + $half_via}]]
            }
            set last $x
        }
    }
    return $track_y
}

# The capacitor lies over the rows and past their right side, where each
# track of the bottom net that its plate covers ends in a via2. Its top
# plate takes metal4 to the via stack on its resistor.
proc layout::draw_capacitor {name device align tracks track_y height stacks outdir} {
    set info [capacitor_cell $device $outdir]
    set half_via [expr {[rule via] / 2}]
    set reach [expr {$half_via + [rule track_end]}]
    set cut [expr {[rule via2] / 2}]

    set right 0
    foreach result $tracks {
        dict for {net span} [dict get $result span] {
            set right [expr {max($right, [lindex $span 1] + $reach)}]
        }
    }
    set via_x [expr {$right + [rule space] + $cut + [rule via2_end]}]
    lassign [dict get $info plate] - p2 - p4
    set dx [expr {$via_x - $cut - [rule mim_via] - [lindex [dict get $info capm] 2]}]
    switch $align {
        bottom {set dy [expr {-$p2}]}
        middle {set dy [expr {($height - $p4 - $p2) / 2}]}
        top {set dy [expr {$height - $p4}]}
    }
    lassign [dict get $info origin] o1 o2
    box values [expr {$o1 + $dx}] [expr {$o2 + $dy}] [expr {$o1 + $dx}] [expr {$o2 + $dy}]
    getcell [dict get $info cell]
    identify [instance_name $name]
    foreach key {capm plate top column} {
        set $key [move [dict get $info $key] $dx $dy]
    }

    # Bottom plate
    set bottom [dict get $device bottom]
    set cover [expr {$cut + [rule via2_cover]}]
    set count 0
    foreach result $tracks ys $track_y {
        if {![dict exists $result line $bottom]} {
            continue
        }
        set y [dict get $ys $bottom]
        if {$y - $cover < [lindex $plate 1] || $y + $cover > [lindex $plate 3]} {
            continue
        }
        set end [lindex [dict get $result span $bottom] 1]
        paint_box metal2 [list $end [expr {$y - $half_via}] $via_x [expr {$y + $half_via}]]
        paint_box metal2 [list [expr {$via_x - $cut - [rule via2_end]}] [expr {$y - $cut}] \
            [expr {$via_x + $cut + [rule via2_end]}] [expr {$y + $cut}]]
        paint_box via2 [list [expr {$via_x - $cut}] [expr {$y - $cut}] [expr {$via_x + $cut}] [expr {$y + $cut}]]
        incr count
    }
    if {$count == 0} {
        fail "no track of $bottom reaches the bottom plate of $name"
    }

    # Via stack at the far side of the resistor end's head, or of the bar
    # on a transistor's stripes, which starts on metal2
    set net [dict get $device top]
    set stack [lindex [lmap stack $stacks {expr {[dict get $stack net] eq $net ? $stack : [continue]}}] 0]
    if {$stack eq ""} {
        fail "no resistor end or transistor bar carries $net up to the top plate of $name"
    }
    set head [dict get $stack head]
    set cuts [expr {[dict exists $stack from] ? {via2 via3} : {via1 via2 via3}}]
    set size [rule stack]
    set half [expr {$size / 2}]
    lassign $head h1 h2 h3 h4
    if {$h3 - $h1 < $size || $h4 - $h2 < $size} {
        fail "the resistor end or transistor bar on $net is too small for a via stack"
    }
    set cx [expr {$h1 + $h3 < [lindex $capm 0] + [lindex $capm 2] ? $h1 + $half : $h3 - $half}]
    set cy [expr {($h2 + $h4) / 2}]
    set pad [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
    if {[distance $pad $capm] < [rule mim_space] || [distance $pad $plate] < [rule wide_space]} {
        fail "the via stack of $net lies too near $name; place its resistor or transistor further from the capacitor"
    }
    foreach layer {metal2 metal3 metal4} {
        paint_box $layer $pad
    }
    set offset [expr {[rule stack_pitch] / 2}]
    foreach {layer side} [list via1 [rule via] via2 [rule via2] via3 [rule via3]] {
        if {$layer ni $cuts} {
            continue
        }
        foreach ox [list -$offset $offset] {
            foreach oy [list -$offset $offset] {
                paint_box $layer [grow [list [expr {$cx + $ox}] [expr {$cy + $oy}] [expr {$cx + $ox}] [expr {$cy + $oy}]] [expr {$side / 2}]]
            }
        }
    }

    # Metal4 to the top plate
    lassign $top t1 t2 t3 t4
    set tx [expr {max($t1 + $half, min($t3 - $half, $cx))}]
    set ty [expr {max($t2 + $half, min($t4 - $half, $cy))}]
    foreach leg [list \
        [list [expr {min($cx, $tx) - $half}] [expr {$cy - $half}] [expr {max($cx, $tx) + $half}] [expr {$cy + $half}]] \
        [list [expr {$tx - $half}] [expr {min($cy, $ty) - $half}] [expr {$tx + $half}] [expr {max($cy, $ty) + $half}]]] {
        if {[distance $leg $column] < [rule wide_space]} {
            fail "metal4 from the via stack of $net would pass the bottom plate contacts of $name"
        }
        paint_box metal4 $leg
    }
}

# Build

proc layout::build {cell netlists placement_path outdir} {
    variable cells
    variable scale
    array unset cells
    file mkdir $outdir
    snap internal
    units internal

    set circuit [read_subckt $netlists $cell]
    set placement [read_placement $placement_path $circuit]

    cellname create $cell
    load $cell
    cellname filepath $cell $outdir

    set plan [plan $circuit $placement $outdir]
    lassign [add_slots $placement $plan] placement added
    if {$added} {
        set plan [plan $circuit $placement $outdir]
    }
    dict with plan {}
    set row_count [llength $rows]

    # Rows upwards, clear of the tracks below and of every well below
    set track_pitch [expr {[rule via] + [rule space]}]
    set heights [lmap result $tracks {
        expr {max(0, [dict get $result lines] * $track_pitch - [rule space])}
    }]
    set bases {}
    set placed {}
    set top 0
    foreach row $rows height [lrange $heights 0 end-1] {
        set base [expr {$top + $height}]
        foreach group [dict get $row groups] {
            set x1 [dict get $group x]
            set x2 [expr {$x1 + [dict get $group width]}]
            foreach other $placed {
                lassign $other below o1 o2 otop
                set need [well_gap $group $below 0]
                if {$x1 - $need < $o2 && $x2 + $need > $o1} {
                    set base [expr {max($base, $otop + $need)}]
                }
            }
        }
        foreach group [dict get $row groups] {
            set x1 [dict get $group x]
            set gtop [expr {$base + [dict get $group height]}]
            lappend placed [list $group $x1 [expr {$x1 + [dict get $group width]}] $gtop]
            set top [expr {max($top, $gtop)}]
        }
        lappend bases $base
    }
    set height [expr {$top + [lindex $heights end]}]

    # Devices, straps and wells
    foreach row $rows base $bases {
        foreach group [dict get $row groups] {
            draw_group $group [dict get $group x] $base
        }
        foreach well [dict get $row wells] {
            draw_deep_well $well $base
        }
    }

    # Channels and feedthroughs
    set track_y {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set high [expr {$c == $row_count ? $height : [lindex $bases $c]}]
        lappend track_y [draw_channel [lindex $channel_pins $c] [lindex $tracks $c] $high $bases]
    }
    set half_wire [expr {[rule vertical] / 2}]
    set half_via [expr {[rule via] / 2}]
    foreach feed $feeds {
        set r [dict get $feed row]
        set net [dict get $feed net]
        set x [dict get $feed x]
        paint_box metal1 [list [expr {$x - $half_wire}] [expr {[dict get [lindex $track_y $r] $net] - $half_via}] \
            [expr {$x + $half_wire}] [expr {[dict get [lindex $track_y [expr {$r + 1}]] $net] + $half_via}]]
    }

    # Ports in subcircuit order, on the left end of the lowest track of each
    set index 0
    foreach port [dict get $circuit ports] {
        incr index
        set c [lsearch -exact [lmap result $tracks {dict exists $result line $port}] 1]
        if {$c < 0} {
            fail "port $port connects to no device"
        }
        set x [lindex [dict get [lindex $tracks $c] span $port] 0]
        set y [dict get [lindex $track_y $c] $port]
        box values [expr {$x - $half_via}] [expr {$y - $half_via}] [expr {$x + $half_via}] [expr {$y + $half_via}]
        label $port c metal2
        port make $index
    }

    # Capacitors over the rows
    set stacks {}
    foreach row $rows base $bases {
        foreach group [dict get $row groups] {
            foreach stack [dict get $group stacks] {
                dict set stack head [move [dict get $stack head] [dict get $group x] $base]
                lappend stacks $stack
            }
        }
    }
    dict for {name align} [dict get $placement capacitors] {
        draw_capacitor $name [dict get $circuit devices $name] $align $tracks $track_y $height $stacks $outdir
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    writeall force $cell
    puts [format "layout: %s is %.2f x %.2f um, %d devices in %d rows, tracks %s, %d feedthroughs" \
        $cell [expr {double($x2 - $x1) / $scale}] [expr {double($y2 - $y1) / $scale}] \
        [dict size [dict get $circuit devices]] $row_count \
        [join [lmap result $tracks {dict get $result lines}] /] [llength $feeds]]
}
