# Measurements of the mirror trade study

lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. .. wigwag]
package require wigwag::measure
source [file join [file dirname [file normalize [info script]]] pairs_fit.tcl]

namespace eval ::trade {
    # gate oxide capacitance in F/um2
    variable cox 8.4e-15
    # generator footprint of one device: finger pitch beyond L, end and
    # height allowance, gap to the next device (um)
    variable finger_extra 0.33
    variable device_end 0.3
    variable height_extra 0.7
    variable device_gap 0.28
}

# Named values printed by ngspice as "name = value", each name exactly once
proc ::trade::read_values {path names} {
    if {![file readable $path]} {
        error "trade: no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set name [file tail [file dirname $path]]/[file tail $path]
    set found [dict create]
    foreach {match key value} [regexp -all -inline -line {^(\S+) = (.*)$} $text] {
        if {$key ni $names} {
            continue
        }
        if {[dict exists $found $key]} {
            error "trade: $name prints $key twice"
        }
        set value [string trim $value]
        if {![::wigwag::finite $value]} {
            error "trade: $name: $key is '$value', not a number"
        }
        dict set found $key $value
    }
    foreach key $names {
        if {![dict exists $found $key]} {
            error "trade: $name has no value for $key"
        }
    }
    return $found
}

# Mean and relative sample spread (standard deviation over the mean's size)
proc ::trade::spread {values} {
    if {[llength $values] < 2} {
        error "trade: a spread needs at least two values, not [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![::wigwag::finite $value]} {
            error "trade: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        error "trade: the values average to zero, so they have no relative spread"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1)) / abs($mean)}]
    return [list $mean $sigma]
}

# Lag of a small-signal transfer in degrees at every point. The DC gain is
# real, so the phase at DC is the first point's rounded to a whole multiple
# of 180 deg, and a sweep must start well below the pole. A step of more
# than 90 deg between points cannot be unwrapped with any confidence: a
# resonance so sharp that the poles sit on the axis, which is reported as
# marginal.
proc ::trade::lags {reals imaginaries} {
    ::wigwag::measure::series lags $reals $imaginaries
    set phases [::wigwag::measure::unwrap $reals $imaginaries]
    set previous [lindex $phases 0]
    foreach phase $phases {
        if {abs($phase - $previous) > 90} {
            error "trade: marginal, the phase moves by [format %.0f [expr {abs($phase - $previous)}]] deg between two points"
        }
        set previous $phase
    }
    set first [expr {180.0 * round([lindex $phases 0] / 180.0)}]
    return [lmap phase $phases {expr {$first - $phase}}]
}

# Largest gain over the gain at the first point, in dB
proc ::trade::peak_db {reals imaginaries} {
    set gains [::wigwag::measure::gain_db $reals $imaginaries]
    return [expr {[tcl::mathfunc::max {*}$gains] - [lindex $gains 0]}]
}

# Frequency of 45 deg lag, the peak gain and the lag at each frequency of
# points, as a dict {f45 HZ peak DB lags {F DEG ...}}
proc ::trade::speed {frequencies reals imaginaries points} {
    ::wigwag::measure::series speed $frequencies $reals
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "trade: frequencies must be positive and rising"
        }
        set previous $frequency
    }
    foreach point $points {
        if {$point < 10 * [lindex $frequencies 0] || $point > [lindex $frequencies end]} {
            error [format "trade: the sweep from %.3g to %.3g Hz does not hold %.3g Hz and a decade below" \
                [lindex $frequencies 0] [lindex $frequencies end] $point]
        }
    }
    set lags [lags $reals $imaginaries]

    # a stable mirror never leads by this much; a phase that rises through
    # a peak comes from poles in the right half plane
    set lead [expr {-[tcl::mathfunc::min {*}$lags]}]
    if {$lead > 90} {
        error [format "trade: unstable, the output leads by %.0f deg past a peak of %.1f dB" \
            $lead [peak_db $reals $imaginaries]]
    }
    if {[catch {::wigwag::measure::crossing $frequencies $lags 45} f45]} {
        error [format "trade: the lag never reaches 45 deg up to %.3g Hz" [lindex $frequencies end]]
    }
    set result [dict create f45 $f45 peak [peak_db $reals $imaginaries] lags {}]
    foreach point $points {
        dict lappend result lags $point [::wigwag::measure::at $frequencies $lags $point]
    }
    return $result
}

# The least and the greatest of a dict of named values, as {name value}
proc ::trade::least {values} {
    return [::wigwag::measure::least $values]
}

proc ::trade::greatest {values} {
    set negated [dict map {name value} $values {
        if {![::wigwag::finite $value]} {
            error "trade: $name has no number ('$value')"
        }
        expr {-$value}
    }]
    lassign [::wigwag::measure::least $negated] name value
    return [list $name [expr {-$value}]]
}

# Speed-accuracy-power current of a mirror: 2 pi fp (4/3) Cox (gm/ID) A_VT^2
# / sigma^2, with fp in Hz, A_VT in V um and sigma relative
proc ::trade::estimate {pole gm_id avt sigma} {
    variable cox
    foreach {name value} [list pole $pole gm/ID $gm_id A_VT $avt sigma $sigma] {
        if {![::wigwag::finite $value] || $value <= 0} {
            error "trade: the estimate needs a positive $name, not '$value'"
        }
    }
    set pi [expr {acos(-1)}]
    return [expr {2 * $pi * $pole * 4.0 / 3.0 * $cox * $gm_id * $avt ** 2 / $sigma ** 2}]
}

# Drawn width and height of a device of fingers of w by l, as the layout
# generator estimates them when it picks a finger count
proc ::trade::footprint {w l fingers} {
    variable finger_extra
    variable device_end
    variable height_extra
    return [list [expr {$fingers * ($l + $finger_extra) + $device_end}] [expr {$w + $height_extra}]]
}

# Area of a row of devices {w l fingers} side by side, as tall as the tallest
proc ::trade::row_area {devices} {
    variable device_gap
    if {[llength $devices] == 0} {
        error "trade: a row needs at least one device"
    }
    set width [expr {-$device_gap}]
    set height 0
    foreach device $devices {
        lassign [footprint {*}$device] dx dy
        set width [expr {$width + $dx + $device_gap}]
        set height [expr {max($height, $dy)}]
    }
    return [expr {$width * $height}]
}

# A_VT of the single device from the matching study's table, as a dict from
# n and p to a dict from length (um) to V um
proc ::trade::read_avt {path} {
    if {[catch {::matching::read_avt $path} rows]} {
        error "trade: $rows"
    }
    set result [dict create]
    foreach row $rows {
        dict set result [string index [dict get $row device] 0] [expr {double([dict get $row l_um])}] \
            [expr {[dict get $row avt_mv_um] * 1e-3}]
    }
    foreach type {n p} {
        if {![dict exists $result $type]} {
            error "trade: [file tail $path] has no A_VT for the ${type}fet"
        }
    }
    return $result
}

# A_VT of a device type at a length from such a dict; a length of * stands
# for every length
proc ::trade::avt_at {table type length} {
    if {[dict exists $table $type]} {
        dict for {key value} [dict get $table $type] {
            if {$key eq "*" || abs($key - $length) < 1e-9} {
                return $value
            }
        }
    }
    error "trade: no A_VT for the ${type}fet at L = $length um"
}
