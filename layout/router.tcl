# Channel router: pins, feedthroughs and tracks

# Pins are dicts: net, kind (sd, gate, tap, feed or plate), x, y where the
# metal1 starts, end of the stripe, side (down when the pin enters its
# channel from the row above), the x range that a gate or tap may move in,
# and row.
proc layout::pin {net kind x y args} {
    return [dict merge [dict create net $net kind $kind x $x y $y end $y low $x high $x] [dict create {*}$args]]
}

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
    set channel 0
    foreach pins $channel_pins {
        foreach pin $pins {
            set net [dict get $pin net]
            dict incr count $net
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $channel)}] [expr {max($high, $channel)}]]
            } else {
                dict set reach $net [list $channel $channel]
            }
        }
        incr channel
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
            set group_x [dict get $group x]
            foreach pin [dict get $group pins] {
                dict incr pin x $group_x
                dict incr pin low $group_x
                dict incr pin high $group_x
                lappend pins $pin
            }
            foreach span [dict get $group metal] {
                lassign $span low high
                lappend blocked [list [expr {$low + $group_x - $clearance + 1}] \
                    [expr {$high + $group_x + $clearance - 1}]]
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
