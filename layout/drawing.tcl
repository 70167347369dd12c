# Drawing of a planned cell in Magic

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
                lassign [dict get $info bbox] bbox_left bbox_bottom
                set dx [expr {[dict get $bar dx] + [dict get $placed dx] + $x}]
                set dy [expr {[dict get $bar dy] + [dict get $placed dy] + $y}]
                box values [expr {$bbox_left + $dx}] [expr {$bbox_bottom + $dy}] \
                    [expr {$bbox_left + $dx}] [expr {$bbox_bottom + $dy}]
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
        lassign [dict get $info bbox] bbox_left bbox_bottom
        box values [expr {$bbox_left + $dx}] [expr {$bbox_bottom + $dy}] \
            [expr {$bbox_left + $dx}] [expr {$bbox_bottom + $dy}]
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
        set line_y [dict get $track_y $net]
        dict lappend landing $net $x
        set base [lindex $bases [dict get $pin row]]
        set y [expr {[dict get $pin y] + $base}]
        set x1 [expr {$x - $half_wire}]
        set x2 [expr {$x + $half_wire}]
        switch [dict get $pin kind] {
            sd {
                set top [expr {min([dict get $pin end] + $base, $y + [rule pin_overlap])}]
                paint_box metal1 [list $x1 [expr {$line_y - $half_via}] $x2 $top]
            }
            gate {
                paint_box metal1 [list $x1 $y $x2 [expr {$line_y + $half_via}]]
            }
            tap {
                set cut [rule tap_half]
                paint_box mcon [list [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]]
                if {[dict get $pin side] eq "down"} {
                    paint_box metal1 [list $x1 [expr {$line_y - $half_via}] $x2 [expr {$y + $cut + [rule mcon_end]}]]
                } else {
                    paint_box metal1 [list $x1 [expr {$y - $cut - [rule mcon_end]}] $x2 [expr {$line_y + $half_via}]]
                }
            }
        }
    }

    dict for {net positions} $landing {
        set line_y [dict get $track_y $net]
        set last {}
        foreach x [lsort -integer -unique $positions] {
            if {$last ne "" && $x - $last < [rule pad] + [rule space]} {
                paint_box metal1 [list $last [expr {$line_y - $half_via}] $x [expr {$line_y + $half_via}]]
            }
            if {$last eq "" || $x - $last >= [rule via] + [rule via_gap]} {
                via $x $line_y
            } else {
                paint_box metal1 [list [expr {$x - [rule pad] / 2}] [expr {$line_y - $half_via}] \
                    [expr {$x + [rule pad] / 2}] [expr {$line_y + $half_via}]]
            }
            set last $x
        }
    }
    return $track_y
}

# The capacitor lies over the rows and past their right side, where each
# track of the bottom net that its plate covers ends in a via2. Its top
# plate takes metal4 to the via stack on its resistor end or transistor.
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
    lassign [dict get $info plate] - plate_bottom - plate_top
    set dx [expr {$via_x - $cut - [rule mim_via] - [lindex [dict get $info capm] 2]}]
    switch $align {
        bottom {set dy [expr {-$plate_bottom}]}
        middle {set dy [expr {($height - $plate_top - $plate_bottom) / 2}]}
        top {set dy [expr {$height - $plate_top}]}
    }
    lassign [dict get $info origin] origin_x origin_y
    box values [expr {$origin_x + $dx}] [expr {$origin_y + $dy}] [expr {$origin_x + $dx}] [expr {$origin_y + $dy}]
    getcell [dict get $info cell]
    identify [instance_name $name]
    set capm [move [dict get $info capm] $dx $dy]
    set plate [move [dict get $info plate] $dx $dy]
    set top [move [dict get $info top] $dx $dy]
    set column [move [dict get $info column] $dx $dy]

    # Bottom plate
    set bottom [dict get $device bottom]
    set cover [expr {$cut + [rule via2_cover]}]
    set count 0
    foreach result $tracks channel_y $track_y {
        if {![dict exists $result line $bottom]} {
            continue
        }
        set y [dict get $channel_y $bottom]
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
    lassign $head head_left head_bottom head_right head_top
    if {$head_right - $head_left < $size || $head_top - $head_bottom < $size} {
        fail "the resistor end or transistor bar on $net is too small for a via stack"
    }
    set stack_x [expr {$head_left + $head_right < [lindex $capm 0] + [lindex $capm 2] ?
        $head_left + $half : $head_right - $half}]
    set stack_y [expr {($head_bottom + $head_top) / 2}]
    set pad [list [expr {$stack_x - $half}] [expr {$stack_y - $half}] [expr {$stack_x + $half}] [expr {$stack_y + $half}]]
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
        foreach offset_x [list -$offset $offset] {
            foreach offset_y [list -$offset $offset] {
                set x [expr {$stack_x + $offset_x}]
                set y [expr {$stack_y + $offset_y}]
                paint_box $layer [grow [list $x $y $x $y] [expr {$side / 2}]]
            }
        }
    }

    # Metal4 to the top plate
    lassign $top x1 y1 x2 y2
    set landing_x [expr {max($x1 + $half, min($x2 - $half, $stack_x))}]
    set landing_y [expr {max($y1 + $half, min($y2 - $half, $stack_y))}]
    foreach leg [list \
        [list [expr {min($stack_x, $landing_x) - $half}] [expr {$stack_y - $half}] \
            [expr {max($stack_x, $landing_x) + $half}] [expr {$stack_y + $half}]] \
        [list [expr {$landing_x - $half}] [expr {min($stack_y, $landing_y) - $half}] \
            [expr {$landing_x + $half}] [expr {max($stack_y, $landing_y) + $half}]]] {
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
    set rows [dict get $plan rows]
    set channel_pins [dict get $plan channel_pins]
    set feeds [dict get $plan feeds]
    set tracks [dict get $plan tracks]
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
                lassign $other below below_left below_right below_top
                set need [well_gap $group $below 0]
                if {$x1 - $need < $below_right && $x2 + $need > $below_left} {
                    set base [expr {max($base, $below_top + $need)}]
                }
            }
        }
        foreach group [dict get $row groups] {
            set x1 [dict get $group x]
            set group_top [expr {$base + [dict get $group height]}]
            lappend placed [list $group $x1 [expr {$x1 + [dict get $group width]}] $group_top]
            set top [expr {max($top, $group_top)}]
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
