# Tables of the second pass (z+ connection), sourced by report.tcl with its
# results, capacitors, out and the procs figure and row

lappend out "## Second pass: the z+ connection" ""

proc part {key name part {format %.2f}} {
    global results
    if {![dict exists $results $key $name] || [catch {dict get [dict get $results $key $name] $part} value]} {
        return failed
    }
    return [shown $value $format]
}

# Variants
lappend out "### Variants" ""
lappend out "Each variant is its parent with the change named. Rz is the lead resistor at each corner (ohm) and Rz C its product with the part of the capacitor behind it at that corner (bench passives)." ""
lappend out [row {variant parent change "g1 g2 g3" "C (pF)" "Rz (Ω), tt / slow_cold / fast_hot" "Rz C (ns), tt / slow_cold / fast_hot"}]
lappend out [row [lrepeat 7 ---]]
foreach name $second {
    set variant [dict get $::study::variants $name]
    set about [expr {[dict exists $::study::descriptions $name] ? [dict get $::study::descriptions $name] : {"" ""}}]
    set ohms {}
    set products {}
    foreach corner $corners {
        set key [list $name $corner passives]
        if {[study::has_rz $variant] && [dict exists $results $key rz] && [dict exists $results $key farads]} {
            lappend ohms [shown [dict get $results $key rz] %.0f]
            set share [expr {1 - ([dict exists $variant bypass] ? [dict get $variant bypass] : 0)}]
            lappend products [shown [expr {[dict get $results $key rz] * $share * [dict get $results $key farads]}] %.2f 1e9]
        } else {
            lappend ohms none
            lappend products none
        }
    }
    lappend out [row [list $name {*}$about [dict get $variant gains] \
        [shown [expr {[dict exists $capacitors $name] ? [dict get $capacitors $name] : "none"}] %.2f 1e12 none] \
        [join $ohms " / "] [join $products " / "]]]
}
lappend out ""

# Worst figure against each limit
lappend out "### Study limits, worst over the corners" ""
lappend out "Each cell is the worst figure of the variant against the limit in its column; a miss is marked with an asterisk." ""
set header {variant}
set rule {---}
dict for {limit bound} $::study::limits {
    set sense [expr {[dict exists $bound max] ? "≤ [dict get $bound max]" : "≥ [dict get $bound min]"}]
    lappend header "$limit ($sense [dict get $bound unit])"
    lappend rule ---
}
lappend out [row $header] [row $rule]
foreach name $second {
    set cells [list $name]
    dict for {limit score} [study::scores $results $name [dict get $::study::variants $name]] {
        set text [shown $score %.2f]
        if {[study::judge $limit $score] eq "missed"} {
            append text "*"
        }
        lappend cells $text
    }
    lappend out [row $cells]
}
lappend out ""
lappend out "The limits, in the order of the columns:" ""
dict for {limit bound} $::study::limits {
    lappend out "- $limit: [dict get $bound about]"
}
lappend out ""

# Gain of ix1 split at f0
lappend out "### Gain of ix1 between f0/10 and 10 f0 (dB; bench ac_CODE)" ""
lappend out "Loss is the least gain below f0, negated; peak the greatest gain above it. f0 is the measured 90 degree crossing." ""
lappend out [row {variant corner "f0, code 8 (MHz)" "code 0 loss" "code 0 peak" "code 8 loss" "code 8 peak" "code 15 loss" "code 15 peak"}]
lappend out [row [lrepeat 9 ---]]
foreach name $second {
    foreach corner $corners {
        set cells [list $name $corner [figure [list $name $corner loop 8] f0 %.3f 1e-6]]
        foreach code {0 8 15} {
            foreach side {loss peak} {
                lappend cells [part [list $name $corner loop $code] band $side]
            }
        }
        lappend out [row $cells]
    }
}
lappend out ""

# High-frequency response and ripple
lappend out "### Response of ix1 up to 1 GHz and ripple after a rail release (bench ac_CODE, ac13_CODE, recover_START_CODE, recover13_START_CODE)" ""
lappend out "The largest response is given in dB at MHz, with Rz as drawn and, where there is an Rz, at 1.3 times. The ripple is the worst peak-to-peak of ix1 in the last microsecond over codes 0, 8 and 15 and both rails (nA)." ""
lappend out [row {variant corner "code 0" "code 8" "code 15" "code 0, 1.3 Rz" "code 8, 1.3 Rz" "code 15, 1.3 Rz" "ripple" "ripple, 1.3 Rz"}]
lappend out [row [lrepeat 10 ---]]
proc peak_cell {key name} {
    global results
    if {![dict exists $results $key $name]} {
        return none
    }
    lassign [dict get $results $key $name] frequency value
    if {![string is double -strict $value] || ![string is double -strict $frequency]} {
        return failed
    }
    return "[format %.2f $value] at [format %.0f [expr {$frequency * 1e-6}]]"
}
foreach name $second {
    foreach corner $corners {
        set cells [list $name $corner]
        foreach suffix {"" 13} {
            foreach code {0 8 15} {
                lappend cells [peak_cell [list $name $corner loop $code] peak_1g$suffix]
            }
        }
        foreach suffix {"" 13} {
            set worst {}
            foreach code {0 8 15} {
                foreach start {low high} {
                    set key [list $name $corner loop $code]
                    if {[dict exists $results $key ripple${suffix}_$start]} {
                        set value [dict get $results $key ripple${suffix}_$start]
                        if {![string is double -strict $value]} {
                            set worst failed
                            break
                        }
                        if {$worst eq "" || $value > $worst} {
                            set worst $value
                        }
                    }
                }
            }
            if {$worst eq ""} {
                lappend cells none
            } else {
                lappend cells [shown $worst %.1f 1e9]
            }
        }
        lappend out [row $cells]
    }
}
lappend out ""

# Y conductance of CCCII2
lappend out "### Y input conductance of CCCII2 (bench ac_CODE with the probe vsy2, and gy_cccii2_8)" ""
lappend out "The share is Gcap Rx2/g2 in percent, read in the loop as -Re(iy/ix2)/g2 at 1 kHz. The second figure comes from CCCII2 alone with X held at vcm and Y driven at the loop's operating point: its Gy times Rx2 of bench lone_cccii2_8, over g2." ""
lappend out [row {variant corner "code 0" "code 8" "code 15" "Gy alone, code 8 (µS)" "Gy Rx2/g2 alone, code 8"}]
lappend out [row [lrepeat 7 ---]]
foreach name $second {
    set g2 [lindex [dict get $::study::variants $name gains] 1]
    foreach corner $corners {
        set cells [list $name $corner]
        foreach code {0 8 15} {
            lappend cells [figure [list $name $corner loop $code] share %.2f 100]
        }
        set key [list $name $corner cccii2 8]
        lappend cells [figure $key gy %.2f 1e6]
        set alone failed
        catch {set alone [shown [expr {[dict get $results $key gy] * [dict get $results $key rx] / $g2}] %.2f 100]}
        lappend cells $alone
        lappend out [row $cells]
    }
}
lappend out ""

# THD, lag, tracking and quiescent
lappend out "### THD, output-path lag, tracking and X-stage quiescent (bench tran_8_20, tran_8_80, lone_cccii1_8, lone_cccii2_8)" ""
lappend out "The lag is the largest of the output paths at the loop's f0, with the path named (conveyor and port). e1, e2 and e3 are the relative gain errors of the g1, g2 and g3 paths. The transfer is vx - vy of CCCII2 alone with 12 uA driven out of and into X, less its value at zero (bench transfer_cccii2_8); unequal magnitudes mean unequal n and p halves." ""
lappend out [row {variant corner "THD 20 uApp (%)" "THD 80 uApp (%)" "largest lag (deg)" path "abs(e1 + e3 - e2) (%)" "Iq/IO CCCII1" "Iq/IO CCCII2" "transfer at -12 / +12 uA (mV)"}]
lappend out [row [lrepeat 10 ---]]
foreach name $second {
    set variant [dict get $::study::variants $name]
    set paths [study::paths [dict get $variant connection]]
    foreach corner $corners {
        set key [list $name $corner loop 8]
        set worst {}
        set where {}
        foreach conveyor {cccii1 cccii2} {
            set sizes [dict get $variant $conveyor]
            foreach port [study::output_ports $sizes] {
                if {[dict get $sizes units $port] == 0} continue
                set full [list $name $corner $conveyor 8]
                if {![dict exists $results $full lag_$port] || ![string is double -strict [dict get $results $full lag_$port]]} {
                    set worst failed
                    break
                }
                set value [dict get $results $full lag_$port]
                if {$worst eq "" || $value > $worst} {
                    set worst $value
                    set where "$conveyor $port"
                }
            }
        }
        set tracking failed
        catch {
            set sum 0.0
            foreach gain {g1 g3 g2} sign {1 1 -1} {
                lassign [dict get $paths $gain] conveyor port
                set sum [expr {$sum + $sign * [dict get $results [list $name $corner $conveyor 8] e_$port]}]
            }
            set tracking [shown [expr {abs($sum)}] %.3f 100]
        }
        set transfer failed
        catch {
            lassign [dict get $results [list $name $corner cccii2 8] transfer] low high
            set transfer "[shown $low %.1f 1e3] / [shown $high %.1f 1e3]"
        }
        lappend out [row [list $name $corner [figure $key thd20] [figure $key thd80] [shown $worst] $where $tracking \
            [figure [list $name $corner cccii1 8] iq_io] [figure [list $name $corner cccii2 8] iq_io] $transfer]]
    }
}
lappend out ""

# Headroom and rest points
lappend out "### Headroom at code 15 and rest points of node cap (bench window_15, tran_15_20, recover_sweep_CODE, recover_START_CODE)" ""
lappend out "Margins are volts above saturation: the least of any device at vcm with no signal, and at slow_cold the least at the two peaks of a 20 uApp input. The vcm window is the stretch around vcm where every device keeps 100 mV. A latch is a corner and code point with a second stable rest point or a release that ends more than 10 mV from the wanted one." ""
lappend out [row {variant corner "least margin, quiescent" device "least margin, input peak" device "vcm window (V)" "latched points (codes)"}]
lappend out [row [lrepeat 8 ---]]
foreach name $second {
    foreach corner $corners {
        lassign [margins_of [list $name $corner loop 15] $corner] quiet peak
        set latched {}
        foreach code {0 8 15} {
            if {[catch {study::latched $results [list $name $corner loop $code]} bad]} {
                lappend latched "$code failed"
            } elseif {$bad} {
                lappend latched $code
            }
        }
        set window none
        set value [expr {[dict exists $results [list $name $corner loop 15] window] ? [dict get $results [list $name $corner loop 15] window] : "failed"}]
        if {[string match error* $value] || $value eq "failed"} {
            set window failed
        } elseif {[llength $value] == 2} {
            set window [format "%.2f to %.2f" {*}$value]
        }
        lappend out [row [list $name $corner [lindex $quiet 0] [lindex $quiet 1] [lindex $peak 0] [lindex $peak 1] $window \
            [expr {[llength $latched] ? [join $latched ", "] : "none"}]]]
    }
}
lappend out ""

# Supply at fast_hot, code 15
lappend out "### Supply at fast_hot, code 15 (uA; bench lone_cccii1_8, lone_cccii2_15 and their _high copies with every bias 10% higher)" ""
lappend out [row {variant CCCII1 CCCII2 "both conveyors" "bias branches" "both conveyors, bias +10%" "bias branches, bias +10%"}]
lappend out [row [lrepeat 7 ---]]
foreach name $second {
    set keys {{fast_hot cccii1 8} {fast_hot cccii2 15}}
    lappend out [row [list $name [figure_sum [lrange $keys 0 0] $name supply] [figure_sum [lrange $keys 1 1] $name supply] \
        [figure_sum $keys $name supply] [figure_sum $keys $name branches] \
        [figure_sum $keys $name supply_high] [figure_sum $keys $name branches_high]]]
}
