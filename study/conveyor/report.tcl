# Writes the study tables into doc/conveyor_study.md between its table markers
# tclsh study/conveyor/report.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here candidates.tcl]
source [file join $here sizes.tcl]
source [file join $here benches.tcl]
source [file join $here score.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
package require wigwag::doc
set build [file join $root build study conveyor]
set document [file join $root doc conveyor_study.md]
set corners {tt slow_cold fast_hot}
set names [dict keys $::study::variants]
set first {}
set second {}
foreach name $names {
    lappend [expr {[dict get $::study::variants $name connection] eq "zplus" ? "second" : "first"}] $name
}

set results [dict create]
set capacitors [dict create]
foreach name $names {
    set path [file join $build $name.results]
    if {![file readable $path]} {
        puts stderr "report: no results for $name ($path); run make study first"
        exit 1
    }
    set channel [open $path]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line key values
        if {$key eq "capacitor"} {
            dict set capacitors $name $values
        } else {
            dict set results $key $values
        }
    }
    close $channel
}

# A number, scaled, in a format, or the fallback. Kept out of expr, which
# would read the formatted text back as a number and drop trailing zeros.
proc shown {value {format %.2f} {scale 1} {fallback failed}} {
    if {![string is double -strict $value]} {
        return $fallback
    }
    return [format $format [expr {$value * $scale}]]
}

proc figure {key name {format %.2f} {scale 1}} {
    global results
    if {![dict exists $results $key $name]} {
        return "not run"
    }
    return [shown [dict get $results $key $name] $format $scale]
}

interp alias {} row {} ::wigwag::doc::row

# Sum of one figure over several keys {corner conveyor code}, in uA
proc figure_sum {keys name figure} {
    global results
    set sum 0.0
    foreach key $keys {
        set full [concat $name $key]
        if {![dict exists $results $full $figure] || ![string is double -strict [dict get $results $full $figure]]} {
            return failed
        }
        set sum [expr {$sum + 1e6 * [dict get $results $full $figure]}]
    }
    return [format %.1f $sum]
}

set out {}
lappend out "Tables written by study/conveyor/report.tcl from the results of \`make study\`."
lappend out "Each bench named below is a deck in build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir."
lappend out ""
lappend out "## First pass: the paper's connection" ""
set names $first

proc drawn {group} {
    lassign [study::finger $group] width length fingers
    return [expr {$fingers == 1 ? "$width/$length" : "$fingers x $width/$length"}]
}

lappend out "### Variants" ""
lappend out [row {variant candidate "loop bodies" "n half (W/L, um)" "p half (W/L, um)" "g1 g2 g3" "turn units" "IO1 (uA)" "IO2 at code 8 (uA)" "C (pF)"}]
lappend out [row {--- --- --- --- --- --- --- --- --- ---}]
foreach name $names {
    set variant [dict get $::study::variants $name]
    set two [dict get $variant cccii2]
    set one [dict get $variant cccii1]
    set turn "[dict get $one units turn] / [dict get $two units turn]"
    lappend out [row [list $name [dict get $variant candidate] [join [dict get $two bodies] ", "] \
        [drawn [dict get $two nloop]] [drawn [dict get $two ploop]] [dict get $variant gains] $turn \
        [format %.1f [expr {1e6 * [dict get $one io]}]] [format %.1f [expr {11e6 * [dict get $two dac unit]}]] \
        [shown [expr {[dict exists $capacitors $name] ? [dict get $capacitors $name] : "none"}] %.2f 1e12 none]]]
}
lappend out ""

lappend out "### THD of ix1 at f0, code 8 (percent; bench tran_8_20 and tran_8_80)" ""
lappend out [row [concat variant [lmap corner $corners {string cat $corner " 20 uApp"}] [lmap corner $corners {string cat $corner " 80 uApp"}]]]
lappend out [row [lrepeat 7 ---]]
foreach name $names {
    set cells [list $name]
    foreach amplitude {20 80} {
        foreach corner $corners {
            lappend cells [figure [list $name $corner loop 8] thd$amplitude]
        }
    }
    lappend out [row $cells]
}
lappend out ""

lappend out "### Loop f0 and gain at code 8 (bench ac_8)" ""
lappend out [row [concat variant [lmap corner $corners {string cat "f0 " $corner " (MHz)"}] [lmap corner $corners {string cat "gain deviation " $corner " (dB)"}]]]
lappend out [row [lrepeat 7 ---]]
foreach name $names {
    set cells [list $name]
    foreach corner $corners {
        lappend cells [figure [list $name $corner loop 8] f0 %.3f 1e-6]
    }
    foreach corner $corners {
        set band [expr {[dict exists $results [list $name $corner loop 8] band] ? [dict get $results [list $name $corner loop 8] band] : ""}]
        lappend cells [shown [expr {[dict exists $band deviation] ? [dict get $band deviation] : "failed"}] %.2f]
    }
    lappend out [row $cells]
}
lappend out ""

lappend out "### Mirror gain errors at code 8 (percent; bench lone_cccii1_8 and lone_cccii2_8)" ""
lappend out "e is measured gain over nominal gain, less one, at 1 kHz. eα2 is the z+ output of CCCII2, eγ2 its z- outputs and eγ1 the first z- output of CCCII1." ""
lappend out [row {variant corner eα2 eγ2 eγ1 "abs(eγ1 + eγ2 − eα2)"}]
lappend out [row [lrepeat 6 ---]]
foreach name $names {
    foreach corner $corners {
        set one [list $name $corner cccii1 8]
        set two [list $name $corner cccii2 8]
        set sum "failed"
        catch {
            set sum [format %.3f [expr {100 * abs([dict get $results $one e_zn1] + [dict get $results $two e_zn1] - [dict get $results $two e_zp])}]]
        }
        lappend out [row [list $name $corner [figure $two e_zp %.3f 100] [figure $two e_zn1 %.3f 100] [figure $one e_zn1 %.3f 100] $sum]]
    }
}
lappend out ""

lappend out "### Phase lag of each output path at the loop's f0, code 8 (degrees; bench lone_cccii1_8 and lone_cccii2_8)" ""
lappend out [row {variant corner "CCCII1 z+" "CCCII1 z- first" "CCCII1 z- second" "CCCII2 z+" "CCCII2 z- first" "CCCII2 z- second"}]
lappend out [row [lrepeat 8 ---]]
foreach name $names {
    foreach corner $corners {
        set cells [list $name $corner]
        foreach conveyor {cccii1 cccii2} {
            foreach port {zp zn1 zn2} {
                lappend cells [figure [list $name $corner $conveyor 8] lag_$port]
            }
        }
        lappend out [row $cells]
    }
}
lappend out ""

lappend out "### X-stage quiescent over bias, Rx and supply (bench lone_cccii1_8, lone_cccii2_8, lone_cccii2_15)" ""
lappend out "Iq is the current of the upper X device with ix at zero; the spread is each corner's Iq/IO over the mean of the three, less one." ""
lappend out [row {variant conveyor code corner Iq/IO spread "Rx (kΩ)" "supply (uA)"}]
lappend out [row [lrepeat 8 ---]]
foreach name $names {
    foreach {conveyor code} {cccii1 8 cccii2 8 cccii2 15} {
        set ratios {}
        foreach corner $corners {
            lappend ratios [dict get $results [list $name $corner $conveyor $code] iq_io]
        }
        set mean "failed"
        catch {set mean [expr {[tcl::mathop::+ {*}$ratios] / 3.0}]}
        foreach corner $corners ratio $ratios {
            set key [list $name $corner $conveyor $code]
            set spread "failed"
            catch {set spread [format %+.0f%% [expr {100 * ($ratio / $mean - 1)}]]}
            lappend out [row [list $name $conveyor $code $corner [figure $key iq_io] $spread [figure $key rx %.2f 1e-3] [figure $key supply %.1f 1e6]]]
        }
    }
}
lappend out ""

lappend out "### Supply at fast_hot, code 15 (uA; CCCII1 from lone_cccii1_8, whose bias is fixed, and CCCII2 from lone_cccii2_15)" ""
lappend out "The bias branches are the four replica branches of each conveyor (2 IO + 2 unit currents), with the ideal references of the study, as drawn from vdd; the DAC and the reference itself are not counted." ""
lappend out [row {variant CCCII1 CCCII2 "both conveyors" "bias branches" "total"}]
lappend out [row [lrepeat 6 ---]]
foreach name $names {
    set variant [dict get $::study::variants $name]
    set one [figure [list $name fast_hot cccii1 8] supply %.1f 1e6]
    set two [figure [list $name fast_hot cccii2 15] supply %.1f 1e6]
    set branches [figure_sum {{fast_hot cccii1 8} {fast_hot cccii2 15}} $name branches]
    if {[string is double -strict $one] && [string is double -strict $two]} {
        set both [format %.1f [expr {$one + $two}]]
        set total [shown [expr {[string is double -strict $branches] ? $one + $two + $branches : "failed"}] %.1f]
    } else {
        set both failed
        set total failed
    }
    lappend out [row [list $name $one $two $both $branches $total]]
}
lappend out ""

lappend out "### Headroom at code 15 (volts above saturation; bench window_15 and tran_15_20)" ""
lappend out "The least margin of any device of either conveyor at vcm, no signal, per corner, and at slow_cold at the two peaks of a 20 uApp input at f0. The vcm window is the stretch around vcm where every device keeps 100 mV." ""
lappend out [row {variant corner "least margin, quiescent" "device" "least margin, input peak" "device" "vcm window (V)"}]
lappend out [row [lrepeat 7 ---]]
proc least_of {values} {
    if {[string match error* $values] || [dict size $values] == 0} {
        return {failed ""}
    }
    set best {}
    dict for {device value} $values {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $device $value]
        }
    }
    return [list [format %.3f [lindex $best 1]] [lindex $best 0]]
}
# Least quiescent margin and, at slow_cold, least margin at the input peak,
# each as {volts device}
proc margins_of {key corner} {
    global results
    set quiet {failed ""}
    if {[dict exists $results $key quiescent_margins]} {
        set quiet [least_of [dict get $results $key quiescent_margins]]
    }
    set peak {"" ""}
    if {$corner eq "slow_cold"} {
        set peak {failed ""}
        if {[dict exists $results $key peak_margins]} {
            set peak [least_of [dict get $results $key peak_margins]]
        }
    }
    return [list $quiet $peak]
}

foreach name $names {
    foreach corner $corners {
        set key [list $name $corner loop 15]
        lassign [margins_of $key $corner] quiet peak
        set window "none"
        if {[dict exists $results $key window]} {
            set value [dict get $results $key window]
            if {[string match error* $value]} {
                set window failed
            } elseif {[llength $value] == 2} {
                set window [format "%.2f to %.2f" {*}$value]
            }
        }
        lappend out [row [list $name $corner [lindex $quiet 0] [lindex $quiet 1] [lindex $peak 0] [lindex $peak 1] $window]]
    }
}

lappend out ""
lappend out "### X branch at slow_cold, code 15 (volts above saturation; bench window_15 and tran_15_20)" ""
lappend out "M3 is the upper X device, PI and PCI the input of the p mirror that copies I3 and its cascode, F the follower that drives the mirror gate. Each cell gives the margin at vcm with no signal, then the least at the two input peaks." ""
lappend out [row {variant "CCCII1 M3" "CCCII1 PI" "CCCII1 PCI" "CCCII1 F" "CCCII2 M3" "CCCII2 PI" "CCCII2 PCI" "CCCII2 F"}]
lappend out [row [lrepeat 9 ---]]
foreach name $names {
    set key [list $name slow_cold loop 15]
    set cells [list $name]
    foreach instance {xc1 xc2} {
        foreach device {xm3 xpi xpci xf} {
            set pair {}
            foreach set {quiescent_margins peak_margins} {
                if {[dict exists $results $key $set] && ![string match error* [dict get $results $key $set]] \
                        && [dict exists [dict get $results $key $set] $instance.$device]} {
                    lappend pair [format %.3f [dict get $results $key $set $instance.$device]]
                } else {
                    lappend pair failed
                }
            }
            lappend cells [join $pair ", "]
        }
    }
    lappend out [row $cells]
}
lappend out ""

lappend out "### Recovery of node cap from either rail (bench recover_sweep, recover_low and recover_high)" ""
lappend out "The sweep holds cap at every voltage from vss to vdd and gives the current the loop drives into it. Each stable rest point is listed (V), the wanted one first; a second one is a state the loop can latch in. The transients start with cap held at vss or vdd and give cap 20 us after release (V)." ""
lappend out [row {variant corner code "operating point" "other stable points" "unstable points" "cap after release from vss" "cap after release from vdd"}]
lappend out [row [lrepeat 8 ---]]
foreach name $names {
    foreach corner $corners {
        foreach code {0 8 15} {
            set key [list $name $corner loop $code]
            set others "not run"
            set saddles "not run"
            if {[dict exists $results $key rest_points] && [string match error:* [dict get $results $key rest_points]]} {
                set others failed
                set saddles failed
            } elseif {[dict exists $results $key rest_points]} {
                set points [dict get $results $key rest_points]
                set operating [expr {[dict exists $results $key operating_point] ? [dict get $results $key operating_point] : ""}]
                set others {}
                set saddles {}
                foreach {voltage kind} $points {
                    if {$kind eq "unstable"} {
                        lappend saddles [format %.3f $voltage]
                    } elseif {![string is double -strict $operating] || abs($voltage - $operating) > 0.01} {
                        lappend others [format %.3f $voltage]
                    }
                }
                set others [expr {[llength $others] ? [join $others ", "] : "none"}]
                set saddles [expr {[llength $saddles] ? [join $saddles ", "] : "none"}]
            }
            lappend out [row [list $name $corner $code [figure $key operating_point %.3f] $others $saddles \
                [figure $key recover_low %.3f] [figure $key recover_high %.3f]]]
        }
    }
}
lappend out ""

lappend out "### Behavioural X stage in the same loop (THD of ix1, percent; study/conveyor/ideal.tcl, decks in build/study/conveyor/ideal)" ""
lappend out "Ideal mirrors and CCCII1, 10 uA peak at 2 MHz. The matched law has both halves at 1/UT; the mixed one is an example of unequal halves, at 28 and 18 per volt." ""
lappend out [row {law "g1 g2 g3" "Iq2 2 uA" "Iq2 3 uA" "Iq2 4.5 uA" "Iq2 6 uA"}]
lappend out [row [lrepeat 6 ---]]
set channel [open [file join $build ideal results]]
set rows [dict create]
foreach line [split [string trim [read $channel]] \n] {
    lassign $line law gains iq thd
    dict lappend rows [list $law $gains] [format %.2f $thd]
}
close $channel
dict for {key values} $rows {
    lappend out [row [concat [list [lindex $key 0] [lindex $key 1]] $values]]
}
lappend out ""
lappend out "### Loop devices in forward-biased wells (study/conveyor/wells.tcl, decks in build/study/conveyor/wells)" ""
lappend out "Diode-connected at 4.5 uA with the source at vcm." ""
lappend out [row {corner device "well bias (V)" "VGS (V)" "well current (A)"}]
lappend out [row [lrepeat 5 ---]]
set channel [open [file join $build wells results]]
foreach line [split [string trim [read $channel]] \n] {
    lassign $line corner type w l bias vgs current
    lappend out [row [list $corner "${type}fet $w/$l" $bias [format %.3f $vgs] [format %.1e $current]]]
}
close $channel

lappend out ""
source [file join $here report_second.tcl]

if {[catch {wigwag::doc::splice $document $out} message]} {
    puts stderr "report: $message"
    exit 1
}
puts "report: tables written to $document"
