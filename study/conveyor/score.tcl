# Study limits of the conveyor's second pass and the worst figure of a variant against each

namespace eval ::study {
    # name: the bound, its unit for the tables and what the figure is
    variable limits {
        thd {max 1.5 unit % about "THD of ix1, 20 uApp at f0, code 8"}
        gain {max 0.35 unit dB about "largest gain deviation of ix1 from f0/10 to 10 f0, code 8"}
        margin {min 0.1 unit V about "least margin above saturation, slow_cold, code 15, input peak"}
        tracking {max 1.5 unit % about "abs(e1 + e3 - e2), code 8"}
        share {max 0.5 unit % about "CCCII2 Y conductance times Rx2/g2, code 8"}
        lag {max 2 unit deg about "phase lag of each output path at f0, code 8"}
        spread {max 10 unit % about "Iq/IO of either conveyor about its mean over the corners"}
        rest {max 0 unit points about "corner and code points with a second rest point or no recovery"}
        peak {max 1 unit dB about "response of ix1 up to 1 GHz, codes 0, 8, 15, Rz at 1 and 1.3 times"}
        ripple {max 10 unit nA about "ripple of ix1 in the last us of a rail release, codes 0, 8, 15"}
        conveyors {max 86.5 unit uA about "supply of both conveyors at flat bias, fast_hot, code 15"}
        branches {max 8 unit uA about "supply of their bias branches at flat bias, fast_hot, code 15"}
    }
    variable corners {tt slow_cold fast_hot}
    variable codes {0 8 15}
    # a recovered node cap lies this close to its wanted rest point (V)
    variable recovered 0.01
}

# A figure of a results dict, which must be a finite number
proc ::study::figure_of {results key name} {
    if {![dict exists $results $key $name]} {
        error "no $name for $key"
    }
    set value [dict get $results $key $name]
    if {![::wigwag::finite $value]} {
        error "$name for $key is '[lindex [split $value \n] 0]'"
    }
    return $value
}

proc ::study::greatest {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the greatest from"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Worst figure of one variant against each limit, in the unit of the limit;
# a figure that could not be found reads "failed: reason"
proc ::study::scores {results name variant} {
    variable limits
    set paths [paths [dict get $variant connection]]
    set scores [dict create]
    foreach limit [dict keys $limits] {
        if {[catch {score_$limit $results $name $variant $paths} value]} {
            set value "failed: $value"
        }
        dict set scores $limit $value
    }
    return $scores
}

proc ::study::score_thd {results name variant paths} {
    variable corners
    return [greatest [lmap corner $corners {figure_of $results [list $name $corner loop 8] thd20}]]
}

proc ::study::score_gain {results name variant paths} {
    variable corners
    set values {}
    foreach corner $corners {
        set band [figure_band $results [list $name $corner loop 8] band]
        lappend values [expr {abs([dict get $band deviation])}]
    }
    return [greatest $values]
}

# The band figures of one deck, checked
proc ::study::figure_band {results key name} {
    if {![dict exists $results $key $name]} {
        error "no $name for $key"
    }
    set band [dict get $results $key $name]
    if {[catch {dict size $band}] || ![dict exists $band deviation] || ![dict exists $band loss] || ![dict exists $band peak]} {
        error "$name for $key is '[lindex [split $band \n] 0]'"
    }
    foreach part {deviation loss peak} {
        if {![::wigwag::finite [dict get $band $part]]} {
            error "$name $part for $key is not a number"
        }
    }
    return $band
}

proc ::study::score_margin {results name variant paths} {
    set key [list $name slow_cold loop 15]
    if {![dict exists $results $key peak_margins]} {
        error "no peak margins"
    }
    return [lindex [::wigwag::measure::least [dict get $results $key peak_margins]] 1]
}

proc ::study::score_tracking {results name variant paths} {
    variable corners
    set values {}
    foreach corner $corners {
        set error {}
        foreach gain {g1 g2 g3} {
            lassign [dict get $paths $gain] conveyor port
            dict set error $gain [figure_of $results [list $name $corner $conveyor 8] e_$port]
        }
        lappend values [expr {100 * abs([dict get $error g1] + [dict get $error g3] - [dict get $error g2])}]
    }
    return [greatest $values]
}

proc ::study::score_share {results name variant paths} {
    variable corners
    return [expr {100 * [greatest [lmap corner $corners {figure_of $results [list $name $corner loop 8] share}]]}]
}

proc ::study::score_lag {results name variant paths} {
    variable corners
    set values {}
    foreach corner $corners {
        foreach conveyor {cccii1 cccii2} {
            set sizes [dict get $variant $conveyor]
            foreach port [output_ports $sizes] {
                if {[dict get $sizes units $port] > 0} {
                    lappend values [figure_of $results [list $name $corner $conveyor 8] lag_$port]
                }
            }
        }
    }
    return [greatest $values]
}

proc ::study::score_spread {results name variant paths} {
    variable corners
    set values {}
    foreach conveyor {cccii1 cccii2} {
        set ratios [lmap corner $corners {figure_of $results [list $name $corner $conveyor 8] iq_io}]
        set mean [expr {[tcl::mathop::+ {*}$ratios] / double([llength $ratios])}]
        foreach ratio $ratios {
            lappend values [expr {100 * abs($ratio / $mean - 1)}]
        }
    }
    return [greatest $values]
}

# Points where the sweep shows a second stable rest point, or where a release
# from either rail ends away from the wanted one
proc ::study::score_rest {results name variant paths} {
    variable corners
    variable codes
    set count 0
    foreach corner $corners {
        foreach code $codes {
            incr count [latched $results [list $name $corner loop $code]]
        }
    }
    return $count
}

# 1 where one loop point has a second stable rest point or does not recover
proc ::study::latched {results key} {
    variable recovered
    set wanted [figure_of $results $key operating_point]
    if {![dict exists $results $key rest_points]} {
        error "no rest points for $key"
    }
    set stable 0
    foreach {voltage kind} [dict get $results $key rest_points] {
        if {![::wigwag::finite $voltage] || $kind ni {stable unstable}} {
            error "rest points for $key are garbled"
        }
        if {$kind eq "stable"} {incr stable}
    }
    set bad [expr {$stable != 1}]
    foreach start {low high} {
        if {abs([figure_of $results $key recover_$start] - $wanted) > $recovered} {
            set bad 1
        }
    }
    return $bad
}

proc ::study::score_peak {results name variant paths} {
    variable corners
    variable codes
    set values {}
    foreach corner $corners {
        foreach code $codes {
            set key [list $name $corner loop $code]
            foreach suffix [suffixes $variant] {
                lappend values [lindex [peak_of $results $key peak_1g$suffix] 1]
            }
        }
    }
    return [greatest $values]
}

# Bench suffixes of Rz as drawn and at 1.3 times, where there is an Rz
proc ::study::suffixes {variant} {
    return [expr {[has_rz $variant] ? {"" 13} : {""}}]
}

# A peak as {frequency dB}, checked
proc ::study::peak_of {results key name} {
    if {![dict exists $results $key $name]} {
        error "no $name for $key"
    }
    set peak [dict get $results $key $name]
    if {[llength $peak] != 2 || ![::wigwag::finite [lindex $peak 0]] || ![::wigwag::finite [lindex $peak 1]]} {
        error "$name for $key is '[lindex [split $peak \n] 0]'"
    }
    return $peak
}

proc ::study::score_ripple {results name variant paths} {
    variable corners
    variable codes
    set values {}
    foreach corner $corners {
        foreach code $codes {
            foreach suffix [suffixes $variant] {
                foreach start {low high} {
                    lappend values [figure_of $results [list $name $corner loop $code] ripple${suffix}_$start]
                }
            }
        }
    }
    return [expr {1e9 * [greatest $values]}]
}

proc ::study::score_conveyors {results name variant paths} {
    return [expr {1e6 * ([figure_of $results [list $name fast_hot cccii1 8] supply] \
        + [figure_of $results [list $name fast_hot cccii2 15] supply])}]
}

proc ::study::score_branches {results name variant paths} {
    return [expr {1e6 * ([figure_of $results [list $name fast_hot cccii1 8] branches] \
        + [figure_of $results [list $name fast_hot cccii2 15] branches])}]
}

# met or missed for a score against its limit; a failed score is missed
proc ::study::judge {limit score} {
    variable limits
    if {![dict exists $limits $limit]} {
        error "study: no limit '$limit'"
    }
    if {![::wigwag::finite $score]} {
        return missed
    }
    set bound [dict get $limits $limit]
    if {[dict exists $bound max] && $score > [dict get $bound max]} {
        return missed
    }
    if {[dict exists $bound min] && $score < [dict get $bound min]} {
        return missed
    }
    return met
}
