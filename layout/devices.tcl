# Kit device cells, and the groups and rows they are placed in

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

# Rectangles of a saved cell by layer, in half-lambda units. Magic leaves out
# the magscale line of a cell whose geometry all lies on whole lambdas, and
# its coordinates are then in lambdas (an odd finger count of a kit device
# can come out that way).
proc layout::read_mag {path} {
    set channel [open $path]
    set layer ""
    set factor 2
    set shapes [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {(2 * $numerator) % $denominator != 0} {
                fail "$path: magscale $numerator $denominator is not a whole multiple of half lambdas"
            }
            set factor [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]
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

    set parameters [kit_parameters $model [dict create \
        w $finger l $length nf $fingers m 1 guard 0 topc 1 botc 0 min_allc 0] $finger $length]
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

# The kit's parameters of a device from our own settings, which its check
# must leave at the size asked for
proc layout::kit_parameters {model settings width length} {
    set parameters [sky130::${model}_check [magic::gencell_defaults $model sky130 $settings]]
    if {abs([dict get $parameters w] - $width) > 1e-9 || abs([dict get $parameters l] - $length) > 1e-9} {
        fail "the kit's generator takes $model at w=[dict get $parameters w] l=[dict get $parameters l], not w=$width l=$length"
    }
    return $parameters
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
    set parameters [kit_parameters $model [dict create l $length nx 1 m 1 guard 0] $width $length]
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
    set parameters [kit_parameters $model [dict create w $w l $l wmax $w lmax $l] $w $l]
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
    set common {}
    foreach member $members {
        set device [dict get $circuit devices $member]
        if {[dict get $device kind] eq "res"} {
            set pair [list r [dict get $device body]]
        } else {
            set pair [list [dict get $device type] [dict get $device b]]
        }
        if {$common eq ""} {
            set common $pair
        } elseif {$pair ne $common} {
            fail "group $name mixes device types or bodies ($member)"
        }
    }
    lassign $common type body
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

# Devices in a line inside their tap ring, with the origin at the lower left
# of the outer edge. Sources and drains leave downwards, gates and taps
# upwards. A | between two devices leaves room for one feedthrough.
proc layout::build_group {circuit placement group outdir} {
    set name [lindex $group 0]
    lassign [group_kind $circuit $placement $name [members $group]] kind body well
    if {[kind $circuit [lindex [members $group] 0]] eq "res"} {
        return [build_resistor_group $circuit $placement $group [list $kind $body $well] $outdir]
    }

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
        lassign [dict get $info core] core_left core_bottom core_right
        lassign [dict get $info metal] metal_left metal_right
        set dx [expr {$core_edge eq "" ? -$core_left : $core_edge + [rule device_gap] - $core_left}]
        set dx [past_slots $dx $metal_edge $metal_left $slots]
        lappend devices [dict create name $member info $info dx $dx dy [expr {-$core_bottom}]]
        set core_edge [expr {$core_right + $dx}]
        set metal_edge [expr {$metal_right + $dx}]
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

    set shift_x [expr {-[lindex $outer 0]}]
    set shift_y [expr {-[lindex $outer 1]}]
    set devices [lmap placed $devices {
        dict incr placed dx $shift_x
        dict incr placed dy $shift_y
        set placed
    }]
    set ring [move $ring $shift_x $shift_y]
    set outer [move $outer $shift_x $shift_y]
    if {$deep ne ""} {
        set deep [move $deep $shift_x $shift_y]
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
            set moved [move $stripe $dx $dy]
            lassign $moved stripe_left stripe_bottom stripe_right stripe_top
            if {[dict exists $circuit stacks $net]} {
                dict lappend plated $net $moved
            } else {
                lappend pins [pin $net sd [expr {($stripe_left + $stripe_right) / 2}] $stripe_bottom \
                    end $stripe_top side down]
            }
            incr index
        }
        lassign [move [dict get [strap $info] metal] $dx $dy] strap_left strap_bottom strap_right strap_top
        set center [expr {($strap_left + $strap_right) / 2}]
        set low [expr {$strap_left + $half_wire}]
        set high [expr {$strap_right - $half_wire}]
        if {$low > $high} {
            set low $center
            set high $center
        }
        lappend pins [pin [dict get $device g] gate $center $strap_bottom end $strap_top side up low $low high $high]
        lappend metal [lmap x [dict get $info metal] {expr {$x + $dx}}]
    }
    lassign $ring ring_left - ring_right ring_top
    lappend pins [pin $body tap $ring_left $ring_top side up low $ring_left high $ring_right]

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
proc layout::build_resistor_group {circuit placement group wells outdir} {
    set name [lindex $group 0]
    lassign $wells kind body well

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
            lassign [dict get $info core] core_left core_bottom core_right
            set dx [expr {$core_edge eq "" ? -$core_left : $core_edge + [rule res_gap] - $core_left}]
            if {[llength $bars] == 0} {
                set dx [past_slots $dx $metal_edge [lindex [dict get $info metal] 0] $slots]
            }
            lappend bars [dict create info $info dx $dx dy [expr {-$core_bottom}]]
            set core_edge [expr {$core_right + $dx}]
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
    set shift_x [expr {-[lindex $outer 0]}]
    set shift_y [expr {-[lindex $outer 1]}]
    set ring [move $ring $shift_x $shift_y]
    set outer [move $outer $shift_x $shift_y]

    set pins {}
    set metal {}
    set stacks {}
    set shifted {}
    set up [expr {$group ni [lindex [dict get $placement rows] end]}]
    foreach placed $devices {
        dict incr placed dx $shift_x
        dict incr placed dy $shift_y
        set device [dict get $circuit devices [dict get $placed name]]
        set heads {}
        foreach bar [dict get $placed bars] {
            set dx [expr {[dict get $bar dx] + $shift_x}]
            set dy [expr {[dict get $bar dy] + $shift_y}]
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
            lassign $head head_left head_bottom head_right head_top
            set x [expr {($head_left + $head_right) / 2}]
            if {[dict exists $circuit stacks $net]} {
                lappend stacks [dict create net $net head $head]
            } elseif {$side == 0} {
                lappend pins [pin $net sd $x $head_bottom end $head_top side down]
            } else {
                lappend pins [pin $net gate $x $head_bottom end $head_top side up]
            }
        }
        set first [lindex [dict get $placed bars] 0]
        set last [lindex [dict get $placed bars] end]
        lappend metal [list [expr {[lindex [dict get $first info metal] 0] + [dict get $first dx] + $shift_x}] \
            [expr {[lindex [dict get $last info metal] 1] + [dict get $last dx] + $shift_x}]]
    }
    lassign $ring ring_left ring_bottom ring_right ring_top
    if {$up} {
        lappend pins [pin $body tap $ring_left $ring_top side up low $ring_left high $ring_right]
    } else {
        lappend pins [pin $body tap $ring_left $ring_bottom side down low $ring_left high $ring_right]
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
        lassign [grow $deep [rule dnwell_tap]] tap_left - tap_right tap_top
        set net [dict get [lindex $run 0] well]
        lappend wells [dict create deep $deep walls $walls pockets $pockets \
            pin [pin $net tap $tap_left $tap_top side up low $tap_left high $tap_right]]
    }
    return $wells
}
