# Mismatch fit of device pairs, ngspice raw files and the kit's VT terms

namespace eval ::matching {
    variable kit_models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    # sw_mm_vth0_*_01v8 of the kit's models_global.spice, in V um
    variable kit_vth {nfet 3.356e-3 pfet 5.856e-3}
}

# An ngspice ascii raw file: a dict from vector name (lower case) to its values
proc ::matching::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count -1
    set points -1
    set names {}
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Values:* $line]} {
            break
        }
        if {[regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name] && $count > 0} {
            lappend names [string tolower $name]
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "[file tail $path] is not an ngspice ascii raw file"
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $values] != $points * ($count + 1)} {
        error "[file tail $path] holds [llength $values] numbers, not $points points of $count vectors"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set start [expr {$point * ($count + 1)}]
        if {[lindex $values $start] != $point} {
            error "[file tail $path]: point $point is out of order"
        }
        foreach name $names value [lrange $values [expr {$start + 1}] [expr {$start + $count}]] {
            if {![finite $value]} {
                error "[file tail $path]: '$value' of $name is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc ::matching::finite {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

# Mean and sample sigma (n - 1) of a list
proc ::matching::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# A_VT and A_beta of one device and length from pair points. Each point is a
# dict of w and l (um), gm_id (1/V), the pair's sigma of ln(I_B/I_A) at one
# gate voltage (sigma_i) and of V_GS,B - V_GS,A at one current (sigma_v, V).
# One device's sigma is A/sqrt(W L), so a pair's is sqrt(2) times that:
#   sigma_i^2 W L / 2 = gm_id^2 A_VT^2 + A_beta^2
#   sigma_v^2 W L / 2 = A_VT^2 + A_beta^2 / gm_id^2
# A point may give k = gm/(gm + gds) of a reference diode whose drain moves
# with its gate, which scales that device's share by k (1 when absent).
# Both sets are fitted at once on relative error, reweighted by the model so
# that a point too high and one too low by the same ratio count alike.
# A_beta^2 is held at zero where it comes out negative, and held at beta
# when given. With by_width set, each width gets its own A_VT and all share
# A_beta. Returns avt (V um; with by_width a dict from width to A_VT), abeta
# (um, as a fraction) and residual, the largest |sigma fitted / sigma - 1|.
proc ::matching::fit {points {beta {}} {by_width 0}} {
    if {[llength $points] < 2} {
        error "a fit needs at least two points, not [llength $points]"
    }
    set widths {}
    set rows {}
    foreach point $points {
        if {![dict exists $point k]} {
            dict set point k 1.0
        }
        foreach key {w l gm_id sigma_i sigma_v k} {
            if {![dict exists $point $key]} {
                error "a fit point has no $key"
            }
            set value [dict get $point $key]
            if {![finite $value] || $value <= 0} {
                error "a fit point has $key '$value', not a positive number"
            }
        }
        set w [dict get $point w]
        if {$w ni $widths} {
            lappend widths $w
        }
        set group [expr {$by_width ? [lsearch -exact $widths $w] : 0}]
        set area [expr {$w * [dict get $point l] / 2.0}]
        set g [dict get $point gm_id]
        set k [dict get $point k]
        set both [expr {(1 + $k * $k) / 2}]
        set diodes [expr {$k * $k}]
        lappend rows [list $group [expr {$both * $g * $g}] $both [expr {[dict get $point sigma_i] ** 2 * $area}]]
        lappend rows [list $group $diodes [expr {$diodes / ($g * $g)}] [expr {[dict get $point sigma_v] ** 2 * $area}]]
    }
    set groups [expr {$by_width ? [llength $widths] : 1}]

    set models [lmap row $rows {lindex $row 3}]
    set free [expr {$beta eq ""}]
    set b [expr {$free ? 0.0 : $beta * $beta}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set solution [weighted $rows $models $groups [expr {$free ? "" : $b}]]
        if {$free && [lindex $solution end] < 0} {
            set solution [weighted $rows $models $groups 0.0]
        }
        set b [lindex $solution end]
        set a [lrange $solution 0 end-1]
        foreach value $a {
            if {$value <= 0} {
                error "the fit gives no positive A_VT"
            }
        }
        set models [lmap row $rows {
            lassign $row group x1 x2
            expr {[lindex $a $group] * $x1 + $b * $x2}
        }]
    }
    set residual 0.0
    foreach row $rows model $models {
        set residual [expr {max($residual, abs(sqrt($model / [lindex $row 3]) - 1))}]
    }
    if {$by_width} {
        set avt [dict create]
        foreach w $widths value $a {
            dict set avt $w [expr {sqrt($value)}]
        }
    } else {
        set avt [expr {sqrt([lindex $a 0])}]
    }
    return [dict create avt $avt abeta [expr {sqrt($b)}] residual $residual]
}

# One pass of least squares on {group x1 x2 y} rows, each divided by its
# model value: A_VT^2 of every group and A_beta^2 (held at fixed if given)
proc ::matching::weighted {rows models groups fixed} {
    set size [expr {$fixed eq "" ? $groups + 1 : $groups}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows model $models {
        lassign $row group x1 x2 y
        set x [lrepeat $size 0.0]
        lset x $group [expr {$x1 / $model}]
        if {$fixed eq ""} {
            lset x end [expr {$x2 / $model}]
            set target [expr {$y / $model}]
        } else {
            set target [expr {($y - $fixed * $x2) / $model}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $x $i] * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }
    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit is singular: the points do not separate A_VT from A_beta"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    if {$fixed ne ""} {
        lappend solution $fixed
    }
    return $solution
}

# The kit's A_VT of one device (V um) at a width and length in um, the
# factor of AGAUSS over sqrt(l w mult) in the model's delvto
proc ::matching::kit_avt {device w l} {
    variable kit_vth
    if {![dict exists $kit_vth $device]} {
        error "no kit VT term for device '$device'"
    }
    set term [dict get $kit_vth $device]
    if {$device eq "nfet"} {
        # the nfet's swx_vth carries the whole delvto geometry factor
        set term [expr {$term * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    return $term
}
