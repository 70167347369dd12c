# Bias reference candidates for ibias at the lock corners, with start-up
# tclsh study/reference/reference.tcl [--jobs N] [--folder DIR] [--table PATH]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::decks
package require wigwag::measure
package require wigwag::prediction
package require wigwag::sizes

namespace eval ::reference {
    variable corner_names {tt slow_cold fast_hot}
    variable codes {8 15}
    variable rx_exponent 0.928
    variable ceiling 1.10
    variable boltzmann 8.617333e-5

    # Outputs run into a source at a diode's gate voltage in the core
    variable load 0.6

    # Start-up: a stack of weak pfets pulls node kick up, a sense nfet on the
    # reference's own gate node pulls it down, and while kick is high an
    # injector runs current from the pfet gate into the sense node
    variable startup {pullup {0.42 20 5} sense {10 0.5} inject {1 1}}

    # In weak inversion vdsat is taken as 4 UT at the corner's temperature
    variable weak 4

    # Kit res_high_po body and head at tt (models_resistors.spice), for the hand check
    variable poly {sheet 325.0 head 345.8312 tc1 0.514e-3 tc2 0.122e-5 tnom 30 width 0.35}

    # mirror is the pfet of the pg mirror, which the outputs copy, and
    # current is what a mirror pfet of that size carries at the design point
    variable candidates {
        beta {
            about "beta multiplier, nfet 1/8 and 4/8, R in the source of the wide one"
            resistor 129
            mirror {w 20 l 1}
            current 1e-6
            sense n1
            zero {pg vdd n1 0 nr 0}
        }
        vgs {
            about "VGS/R, nfet 2/2 in moderate inversion, R at 2 uA, 10/1 follower into the pfet diode"
            resistor 320
            mirror {w 20 l 1}
            gate {w 2 l 2}
            follower {w 10 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
        vgs_low {
            about "VGS/R as vgs with an 8/1 nfet"
            resistor 270
            mirror {w 20 l 1}
            gate {w 8 l 1}
            follower {w 10 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
        vgs_wide {
            about "VGS/R as vgs_low with an 80/0.5 pfet mirror"
            resistor 270
            mirror {w 80 l 0.5}
            gate {w 8 l 1}
            follower {w 10 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
        vgs_weak {
            about "VGS/R with a 160/0.5 pfet mirror, a 40/1 nfet in weak inversion and a 10/1 follower"
            resistor 250
            mirror {w 160 l 0.5}
            gate {w 40 l 1}
            follower {w 10 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
        vgs_mid {
            about "VGS/R with a 160/0.5 pfet mirror, a 20/1 nfet and a 20/1 follower"
            resistor 260
            mirror {w 160 l 0.5}
            gate {w 20 l 1}
            follower {w 20 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
        vgs_cs {
            about "VGS/R as vgs_low, the follower replaced by a common-source nfet into the pfet diode and a pfet into R"
            resistor 270
            mirror {w 20 l 1}
            gate {w 8 l 1}
            follower {w 4 l 1}
            current 2e-6
            sense x
            zero {pg vdd x 0 y 0}
        }
    }
}

proc ::reference::fail {message} {
    puts stderr "reference: $message"
    exit 1
}

# --jobs, --folder and --table over the defaults
proc ::reference::arguments {argv defaults usage} {
    if {[catch {::wigwag::measure::options $argv $defaults $usage} options]} {
        fail $options
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs must be a whole number from 1"
    }
    return [dict create jobs $jobs folder [dict get $options --folder] table [dict get $options --table]]
}

# Reference core as deck lines; the resistor current runs through vres
proc ::reference::cell {name} {
    variable candidates
    set length [dict get $candidates $name resistor]
    set wp [dict get $candidates $name mirror w]
    set lp [dict get $candidates $name mirror l]
    set half [expr {$wp / 2.0}]
    set nfet sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set resistor "xres rb 0 0 sky130_fd_pr__res_high_po w=0.35 l=$length"
    switch -- $name {
        beta {
            return [list \
                "xmp1 n1 pg vdd vdd $pmos w=$wp l=$lp" \
                "xmp2 pg pg vdd vdd $pmos w=$wp l=$lp" \
                "xmn1 n1 n1 0 0 $nfet w=1 l=8" \
                "xmn2 pg n1 nr 0 $nfet w=4 l=8" \
                "vres nr rb 0" $resistor]
        }
        vgs_cs {
            # MN2 works from vss into the half-size diode MP1, and MP3, at
            # the full size, feeds R. The diode then needs no room above x.
            return [list \
                "xmp1 pg pg vdd vdd $pmos w=$half l=$lp" \
                "xmp2 y pg vdd vdd $pmos w=$half l=$lp" \
                "xmp3 x pg vdd vdd $pmos w=$wp l=$lp" \
                "xmn1 y x 0 0 $nfet [sized [dict get $candidates $name gate]]" \
                "xmn2 pg y 0 0 $nfet [sized [dict get $candidates $name follower]]" \
                "vres x rb 0" $resistor]
        }
        default {
            # MP2 is half of MP1, so MN1 runs at half the resistor current
            return [list \
                "xmp1 pg pg vdd vdd $pmos w=$wp l=$lp" \
                "xmp2 y pg vdd vdd $pmos w=$half l=$lp" \
                "xmn1 y x 0 0 $nfet [sized [dict get $candidates $name gate]]" \
                "xmn2 pg y x 0 $nfet [sized [dict get $candidates $name follower]]" \
                "vres x rb 0" $resistor]
        }
    }
}

proc ::reference::sized {size} {
    return "w=[dict get $size w] l=[dict get $size l]"
}

proc ::reference::startup_lines {sense} {
    variable startup
    lassign [dict get $startup pullup] wu lu count
    lassign [dict get $startup sense] ws ls
    lassign [dict get $startup inject] wi li
    set lines [list "vkick vdd k0 0"]
    for {set index 1} {$index <= $count} {incr index} {
        set drain [expr {$index == $count ? "kick" : "k$index"}]
        lappend lines "xms1_$index $drain 0 k[expr {$index - 1}] vdd sky130_fd_pr__pfet_01v8 w=$wu l=$lu"
    }
    lappend lines \
        "xms2 kick $sense 0 0 sky130_fd_pr__nfet_01v8 w=$ws l=$ls" \
        "xms3 pg kick $sense 0 sky130_fd_pr__nfet_01v8 w=$wi l=$li"
    return $lines
}

# IO1 and IO2 at each code as pfet copies of pg on their own supply vout,
# each into vload; widths is a dict output -> width
proc ::reference::output_lines {name widths} {
    variable candidates
    variable load
    set lines [list "vload ld 0 $load"]
    dict for {output width} $widths {
        lappend lines "v$output ld$output ld 0" \
            "x$output ld$output pg vout vout sky130_fd_pr__pfet_01v8 w=[format %.4g $width] l=[dict get $candidates $name mirror l]"
    }
    return $lines
}

# Transistors of the core and the outputs as {instance model}; the start-up
# devices work as switches and are left out
proc ::reference::transistors {name widths} {
    set result {}
    foreach line [list {*}[cell $name] {*}[output_lines $name $widths]] {
        if {[regexp {^(x\S+) \S+ \S+ \S+ \S+ (sky130_fd_pr__[np]fet_01v8) } $line -> instance model]} {
            lappend result [list $instance $model]
        }
    }
    return $result
}

proc ::reference::echo {keys} {
    set lines {}
    foreach key $keys {
        lassign $key name vector
        lappend lines "let r_$name = $vector" "echo \"RESULT $name \$&r_$name\""
    }
    return $lines
}

# One deck of a kind: op; zero, an operating point from the zero-current
# nodesets; held, a transient at full VDD from the zero-current state; bare
# and held_bare, the same two without the start-up; ramp10u and ramp1m
proc ::reference::deck {name corner header widths kind} {
    variable candidates
    set sense [dict get $candidates $name sense]
    set lines [list "* Reference $name, $corner, $kind" $header]

    switch -- $kind {
        ramp10u {set ramp 10e-6}
        ramp1m {set ramp 1e-3}
        default {set ramp 0}
    }
    if {$ramp > 0} {
        lappend lines "vdd vdd 0 pwl(0 0 $ramp \{vdd\})" "vout vout 0 pwl(0 0 $ramp \{vdd\})"
    } else {
        lappend lines "vdd vdd 0 \{vdd\}" "vout vout 0 \{vdd\}"
    }
    lappend lines {*}[cell $name]
    set bare [expr {$kind in {bare held_bare}}]
    if {!$bare} {
        lappend lines {*}[startup_lines $sense]
    }
    lappend lines {*}[output_lines $name $widths]

    set nodesets [lmap {node value} [dict get $candidates $name zero] {
        expr {$value eq "vdd" ? "v($node)=\{vdd\}" : "v($node)=$value"}
    }]
    if {$kind in {zero bare}} {
        lappend lines ".nodeset [join $nodesets]"
    }
    if {$kind in {held held_bare}} {
        set initial [list "v(vdd)=\{vdd\}" "v(vout)=\{vdd\}" {*}$nodesets]
        if {!$bare} {
            lappend initial "v(kick)=0"
        }
        lappend lines ".ic [join $initial]"
    }

    set currents [list {iref i(vres)} {idd -i(vdd)}]
    foreach output [dict keys $widths] {
        lappend currents [list $output i(v$output)]
    }
    lappend lines ".control"
    if {$kind in {held held_bare}} {
        lappend lines "tran 10n 50u uic" \
            "meas tran iref_end find i(vres) at=50u" {*}[echo {{iref iref_end}}]
    } elseif {$ramp == 0} {
        lappend lines "op"
        set keys $currents
        if {!$bare} {
            lappend keys {idle i(vkick)}
        }
        foreach node [list pg $sense kick y nr] {
            if {$node eq "kick" && $bare} {
                continue
            }
            if {$node in {y nr} && ![dict exists [dict get $candidates $name zero] $node]} {
                continue
            }
            lappend keys [list v_$node v($node)]
        }
        foreach item [transistors $name $widths] {
            lassign $item instance model
            foreach parameter {vds vdsat vgs} {
                lappend keys [list ${parameter}_$instance "@m.$instance.m$model\[$parameter\]"]
            }
        }
        lappend lines {*}[echo $keys]
    } else {
        set stop [expr {$ramp + max(40e-6, 0.1 * $ramp)}]
        set step [expr {$ramp / 2000.0}]
        lappend lines "tran $step $stop 0 $step" \
            "meas tran iref_end find i(vres) at=$stop" \
            "meas tran idd_end find i(vdd) at=$stop" \
            {*}[echo {{iref iref_end} {idd -idd_end}}] \
            "wrdata ramp.txt i(vres)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RESULT lines of a run; every key asked for must be there and a number
proc ::reference::results {folder keys} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        fail "no run.log in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^RESULT (\S+) (\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    foreach key $keys {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            fail "$folder: ngspice gave no value for $key (see run.log)"
        }
    }
    return $values
}

# Time after the ramp until the resistor current stays within 2% of its last value
proc ::reference::settle {folder ramp} {
    set path [file join $folder ramp.txt]
    if {![file readable $path]} {
        fail "no ramp.txt in $folder"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] >= 2} {
            lappend rows [lrange $line 0 1]
        }
    }
    close $channel
    if {[llength $rows] < 10} {
        fail "$folder: ramp.txt holds too few points"
    }
    set final [lindex $rows end 1]
    if {abs($final) < 1e-12} {
        return -1
    }
    set last 0
    foreach row $rows {
        lassign $row time current
        if {abs($current - $final) > 0.02 * abs($final)} {
            set last $time
        }
    }
    return [expr {max(0.0, $last - $ramp)}]
}


# res_high_po at w 0.35 as the kit builds it: one head and the body with
# its width bias and temperature coefficients
proc ::reference::resistance {length temperature} {
    variable poly
    foreach key {sheet head tc1 tc2 tnom width} {
        set $key [dict get $poly $key]
    }
    set effective [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0)}]
    set delta [expr {$temperature - $tnom}]
    set body [expr {$sheet * ($length + 0.247) / $effective * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    return [expr {$body + $head / ($effective + 0.1558)}]
}

# IO1 and IO2 at each code as the sizes ask for them
proc ::reference::targets {} {
    global root
    variable codes
    set sizes [::wigwag::sizes::load [file join $root design sizes.tcl]]
    set offset [dict get $sizes cccii2 bias a]
    set unit [dict get $sizes cccii2 bias unit]
    set targets [dict create io1 [dict get $sizes cccii1 bias io]]
    foreach code $codes {
        dict set targets io2_$code [expr {($offset + $code) * $unit}]
    }
    return $targets
}

# Output widths per candidate, set twice at tt so IO1 and IO2 are exact there
proc ::reference::calibrate {names targets header folder jobs} {
    variable candidates
    set widths {}
    foreach name $names {
        set current [dict get $candidates $name current]
        dict for {output target} $targets {
            dict set widths $name $output [expr {[dict get $candidates $name mirror w] * $target / $current}]
        }
    }
    foreach pass {1 2} {
        set runs {}
        foreach name $names {
            set run [file join $folder width$pass $name]
            ::wigwag::decks::write $run [deck $name tt $header [dict get $widths $name] op]
            lappend runs $run
        }
        if {[catch {::wigwag::decks::run $runs $jobs} message]} {
            fail $message
        }
        foreach name $names {
            set values [results [file join $folder width$pass $name] [dict keys $targets]]
            dict for {output target} $targets {
                set current [dict get $values $output]
                if {$current <= 0} {
                    fail "$name: $output is $current A at tt, the reference did not start"
                }
                dict set widths $name $output [expr {[dict get $widths $name $output] * $target / $current}]
            }
        }
    }
    return $widths
}

proc ::reference::main {argv} {
    global root
    variable weak
    variable corner_names
    variable candidates
    variable codes
    variable rx_exponent
    variable ceiling
    set options [arguments $argv [dict create --jobs 6 --folder [file join $root build study reference] \
        --table [file join $root study reference reference.tsv]] \
        "usage: tclsh study/reference/reference.tcl \[--jobs N\] \[--folder DIR\] \[--table PATH\]"]
    set folder [dict get $options folder]
    set jobs [dict get $options jobs]

    set targets [targets]
    set predicted [::wigwag::prediction::read_file [file join $root design prediction.csv]]
    set limits [::wigwag::corners::read [file join $root signoff phaser.limits.toml]]
    foreach corner $corner_names {
        if {![dict exists $limits $corner]} {
            fail "corner $corner not in signoff/phaser.limits.toml"
        }
        dict set headers $corner [::wigwag::corners::header [dict get $limits $corner]]
    }

    set widths [calibrate [dict keys $candidates] $targets [dict get $headers tt] $folder $jobs]

    # Every candidate, corner and kind
    set kinds {op zero bare held held_bare ramp10u ramp1m}
    set runs {}
    foreach name [dict keys $candidates] {
        foreach corner $corner_names {
            foreach kind $kinds {
                set run [file join $folder $name $corner $kind]
                ::wigwag::decks::write $run [deck $name $corner [dict get $headers $corner] [dict get $widths $name] $kind]
                lappend runs $run
            }
        }
    }
    if {[catch {::wigwag::decks::run $runs $jobs} message]} {
        fail $message
    }

    set columns {candidate corner iref_ua iref_ratio io1_ua io1_ratio io2_8_ua io2_8_ratio
        io2_15_ua io2_15_ratio idd_ref_ua startup_idle_ua rule
        nodeset_ua nodeset_bare_ua held_ua held_bare_ua ramp10u_ua settle10u_us ramp1m_ua
        f0_8_predicted_mhz f0_8_estimated_mhz f0_ratio_predicted f0_ratio_estimated
        margin_mv margin_device nodes}
    variable boltzmann
    set rows [list [join $columns \t]]
    foreach name [dict keys $candidates] {
        set sense [dict get $candidates $name sense]
        foreach corner $corner_names {
            set base [file join $folder $name $corner]
            set keys [list iref idd idle v_pg v_$sense v_kick {*}[dict keys $targets]]
            set devices [lmap item [transistors $name [dict get $widths $name]] {lindex $item 0}]
            foreach instance $devices {
                lappend keys vds_$instance vdsat_$instance vgs_$instance
            }
            set op [results [file join $base op] $keys]
            dict set all $name $corner $op
            set zero [results [file join $base zero] {iref}]
            set bare [results [file join $base bare] {iref}]
            set held [results [file join $base held] {iref}]
            set held_bare [results [file join $base held_bare] {iref}]
            set ramp10 [results [file join $base ramp10u] {iref idd}]
            set ramp1m [results [file join $base ramp1m] {iref idd}]
            set settled [settle [file join $base ramp10u] 10e-6]

            set tt [dict get $all $name tt]
            set row [list $name $corner]
            foreach key {iref io1 io2_8 io2_15} {
                set value [dict get $op $key]
                set ratio [expr {$value / [dict get $tt $key]}]
                dict set ratios $name $corner $key $ratio
                lappend row [format %.4f [expr {$value * 1e6}]] [format %.3f $ratio]
            }

            # The reference draws vdd less its start-up's idle current plus that current
            lappend row [format %.3f [expr {[dict get $op idd] * 1e6}]] \
                [format %.4f [expr {[dict get $op idle] * 1e6}]]
            lappend row [expr {[dict get $ratios $name $corner iref] <= $ceiling ? "pass" : "fail"}]
            foreach values [list $zero $bare $held $held_bare $ramp10] {
                lappend row [format %.4f [expr {[dict get $values iref] * 1e6}]]
            }
            lappend row [format %.2f [expr {$settled * 1e6}]] [format %.4f [expr {[dict get $ramp1m iref] * 1e6}]]

            # f0 follows IO2 as IO2^0.928 through Rx2. Code 0 is taken to
            # scale as code 8, because the DAC's units all copy the same gate.
            set scale8 [expr {[dict get $op io2_8] / [dict get $targets io2_8]}]
            set scale15 [expr {[dict get $op io2_15] / [dict get $targets io2_15]}]
            set f0_8 [dict get $predicted $corner 8]
            set ratio [expr {[dict get $predicted $corner 15] / [dict get $predicted $corner 0]}]
            lappend row [format %.4f [expr {$f0_8 / 1e6}]] \
                [format %.4f [expr {$f0_8 * pow($scale8, $rx_exponent) / 1e6}]] \
                [format %.3f $ratio] [format %.3f [expr {$ratio * pow($scale15 / $scale8, $rx_exponent)}]]

            set temperature [expr {[dict get $limits $corner temp] + 273.15}]
            set floor [expr {$weak * $boltzmann * $temperature}]
            set margins {}
            foreach instance $devices {
                set vdsat [expr {max(abs([dict get $op vdsat_$instance]), $floor)}]
                lappend margins $instance [::wigwag::measure::margin [expr {abs([dict get $op vds_$instance])}] $vdsat]
            }
            lassign [::wigwag::measure::least $margins reference] device margin
            lappend row [format %.1f [expr {$margin * 1e3}]] $device

            set nodes {}
            foreach key [lsort [dict keys $op v_*]] {
                lappend nodes "[string range $key 2 end]=[format %.3f [dict get $op $key]]"
            }
            lappend row [join $nodes ,]
            lappend rows [join $row \t]
        }
    }

    # Hand check of the VGS/R cores at tt, VGS of MN1 over the kit's R
    set checks {}
    foreach name [dict keys $candidates] {
        if {[dict get $candidates $name sense] ne "x"} {
            continue
        }
        set op [dict get $all $name tt]
        set vgs [dict get $op vgs_xmn1]
        set resistance [resistance [dict get $candidates $name resistor] [dict get $limits tt temp]]
        set hand [expr {$vgs / $resistance}]
        set error [expr {[dict get $op iref] / $hand - 1}]
        lappend checks [format "# hand check %s at tt: VGS of MN1 %.4f V, R %.2f kOhm, VGS/R %.4f uA, simulated %.4f uA (%+.2f%%)" \
            $name $vgs [expr {$resistance / 1e3}] [expr {$hand * 1e6}] [expr {[dict get $op iref] * 1e6}] [expr {$error * 100}]]
        if {abs($error) > 0.03} {
            fail "$name: hand check off by [format %.1f [expr {$error * 100}]]% at tt"
        }
    }

    set channel [open [dict get $options table] w]
    puts $channel "# tclsh study/reference/reference.tcl, candidates as in the script; currents in uA, ratios to tt"
    foreach name [dict keys $candidates] {
        puts $channel "# $name: [dict get $candidates $name about]"
    }
    puts $channel "# margin: least vds - max(vdsat, $weak UT) over the core and output transistors"
    puts $channel [join $checks \n]
    puts $channel [join $rows \n]
    close $channel
    puts [join $rows \n]
    puts [join $checks \n]
}

# stability.tcl sources this file for its cells and calibration
if {[file normalize $argv0] eq [file normalize [info script]]} {
    ::reference::main $argv
}
