# Loop gain of the VGS/R reference at the lock corners, and its spread under mismatch
# tclsh study/reference/stability.tcl [--jobs N] [--folder DIR] [--table PATH]

set here [file dirname [file normalize [info script]]]
source [file join $here reference.tcl]

proc ::reference::fail {message} {
    puts stderr "stability: $message"
    exit 1
}

namespace eval ::stability {
    variable names {vgs_mid vgs_weak}
    variable sweep {dec 40 1e3 1e9}
    variable spread {name vgs_mid corner slow_cold first 1 last 30}
    variable concern 45
}


# The loop is broken at the follower's gate g2, which every loop of the
# core passes through, so the broken circuit has no loop left and the
# return ratio is a fair stability test. Breaking at MN1's gate instead
# would leave the pg-y-pg loop closed, and it has a gain above 1.
#
# inject: Middlebrook's double injection, a voltage source from y to g2 and
# a current source into g2, run one after the other. It keeps the gate load
# of MN2 on y, which a plain break would drop.
# lc: a 1 GH choke from y to g2 and 1 F from g2 to the ac source, as a
# cross-check that leaves y without MN2's gate.
proc ::stability::loop_deck {name corner header widths kind} {
    variable sweep
    set lines [list "* Reference $name loop gain, $corner, $kind" $header \
        "vdd vdd 0 \{vdd\}" "vout vout 0 \{vdd\}"]
    foreach line [::reference::cell $name] {
        if {[string match "xmn2 *" $line]} {
            if {![regsub {^xmn2 pg y x } $line {xmn2 pg g2 x } line]} {
                ::reference::fail "$name: follower line '$line' is not xmn2 pg y x"
            }
        }
        lappend lines $line
    }
    lappend lines {*}[::reference::startup_lines x] {*}[::reference::output_lines $name $widths]
    if {$kind eq "inject"} {
        lappend lines "vinject g2 y dc 0 ac 1" "iinject 0 g2 dc 0 ac 0"
    } else {
        lappend lines "lbreak y g2 1g" "cbreak g2 drive 1" "vdrive drive 0 dc 0 ac 1"
    }

    set keys {{iref i(vres)} {v_x v(x)} {v_y v(y)} {v_pg v(pg)} {v_kick v(kick)}}
    foreach {instance model} {xmn1 nfet xmn2 nfet xmp1 pfet xmp2 pfet} {
        foreach parameter {gm gmbs gds} {
            lappend keys [list ${parameter}_$instance "@m.$instance.msky130_fd_pr__${model}_01v8\[$parameter\]"]
        }
    }
    lappend lines ".control" "op" {*}[::reference::echo $keys] "ac $sweep"
    if {$kind eq "inject"} {
        lappend lines "let tv = -v(y)/v(g2)" \
            "alter @vinject\[acmag\]=0" "alter @iinject\[acmag\]=1" "ac $sweep" \
            "let ti = i(vinject)/(1 - i(vinject))" \
            "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)"
    } else {
        lappend lines "let t = -v(y)/v(g2)"
    }
    lappend lines "let t_re = real(t)" "let t_im = imag(t)" "wrdata loop.txt t_re t_im" ".endc" ".end"
    return [join $lines \n]
}

# T as rows {frequency re im}; T is positive for negative feedback
proc ::stability::response {folder} {
    set path [file join $folder loop.txt]
    if {![file readable $path]} {
        ::reference::fail "no loop.txt in $folder"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 0} {
            continue
        }
        if {[llength $line] != 4} {
            ::reference::fail "$folder: loop.txt line '$line' does not hold four columns"
        }
        lassign $line frequency re - im
        foreach value [list $frequency $re $im] {
            if {![::wigwag::finite $value]} {
                ::reference::fail "$folder: loop.txt holds '$value'"
            }
        }
        lappend rows [list $frequency $re $im]
    }
    close $channel
    if {[llength $rows] < 200} {
        ::reference::fail "$folder: loop.txt holds [llength $rows] points, too few for the sweep"
    }
    return $rows
}

# Low-frequency gain, unity-gain frequency, phase margin and gain margin.
# The phase is unwrapped from its value at the first point, so it reads 0
# there for a negative-feedback loop and the margin is 180 plus the phase.
proc ::stability::figures {folder rows} {
    set pi [expr {acos(-1)}]
    set figures {}
    set phases {}
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous < -180} {set phase [expr {$phase + 360}]}
        }
        set previous $phase
        lappend phases [list $frequency [expr {hypot($re, $im)}] $phase]
    }

    lassign [lindex $phases 0] low magnitude phase
    dict set figures low_db [expr {20 * log10($magnitude)}]
    dict set figures low_deg $phase
    dict set figures feedback [expr {abs($phase) < 90 ? "negative" : "positive"}]
    if {[dict get $figures feedback] ne "negative" || $magnitude <= 1} {
        ::reference::fail "$folder: T at [format %g $low] Hz is [format %.3g $magnitude] at [format %.0f $phase] deg, not a negative-feedback loop above 1"
    }

    # First crossings, interpolated in log frequency
    foreach key {ugf_hz pm_deg gm_db phase180_hz} {
        dict set figures $key none
    }
    for {set index 1} {$index < [llength $phases]} {incr index} {
        lassign [lindex $phases [expr {$index - 1}]] f1 m1 p1
        lassign [lindex $phases $index] f2 m2 p2
        if {[dict get $figures ugf_hz] eq "none" && $m1 >= 1 && $m2 < 1} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            dict set figures ugf_hz [expr {$f1 * pow($f2 / $f1, $share)}]
            dict set figures pm_deg [expr {180 + $p1 + $share * ($p2 - $p1)}]
        }
        if {[dict get $figures phase180_hz] eq "none" && $p1 > -180 && $p2 <= -180} {
            set share [expr {($p1 + 180) / ($p1 - $p2)}]
            dict set figures phase180_hz [expr {$f1 * pow($f2 / $f1, $share)}]
            dict set figures gm_db [expr {-20 * log10($m1 * pow($m2 / $m1, $share))}]
        }
    }
    if {[dict get $figures ugf_hz] eq "none"} {
        ::reference::fail "$folder: T does not fall through 1 within the sweep"
    }
    return $figures
}

# Hand calculation of T at DC from the small-signal parameters: the follower turns v(g2)
# into a current i2 in R, MN1 sinks gm1 R i2 from y and MP2 returns
# (gm_p2 / gm_p1) i2 to it through the diode, into the resistance at y
proc ::stability::hand {op resistance} {
    foreach key [dict keys $op] {
        set $key [expr {abs([dict get $op $key])}]
    }
    set follower [expr {$gm_xmn2 / (1 + ($gm_xmn2 + $gmbs_xmn2 + $gds_xmn2) * $resistance)}]
    set sink [expr {$gm_xmn1 * $resistance - $gm_xmp2 / ($gm_xmp1 + $gds_xmp1)}]
    return [list [expr {$follower * $sink / ($gds_xmn1 + $gds_xmp2)}] [expr {$gm_xmn1 * $resistance}]]
}

proc ::stability::statistics {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}] \
        min [::tcl::mathfunc::min {*}$values] max [::tcl::mathfunc::max {*}$values]]
}

proc ::stability::main {argv} {
    global root
    variable names
    variable spread
    variable concern
    set options [::reference::arguments $argv [dict create --jobs 6 --folder [file join $root build study stability] \
        --table [file join $root study reference stability.tsv]] \
        "usage: tclsh study/reference/stability.tcl \[--jobs N\] \[--folder DIR\] \[--table PATH\]"]
    set folder [dict get $options folder]
    set jobs [dict get $options jobs]

    set limits [::wigwag::corners::read [file join $root signoff phaser.limits.toml]]
    foreach corner $::reference::corner_names {
        if {![dict exists $limits $corner]} {
            ::reference::fail "corner $corner not in signoff/phaser.limits.toml"
        }
        dict set headers $corner [::wigwag::corners::header [dict get $limits $corner]]
    }
    set widths [::reference::calibrate $names [::reference::targets] [dict get $headers tt] $folder $jobs]

    # Loop decks and mismatch samples in one batch
    set runs {}
    foreach name $names {
        foreach corner $::reference::corner_names {
            foreach kind {inject lc} {
                set run [file join $folder $name $corner $kind]
                ::wigwag::decks::write $run [loop_deck $name $corner [dict get $headers $corner] [dict get $widths $name] $kind]
                lappend runs $run
            }
        }
    }
    lassign [lmap key {name corner first last} {dict get $spread $key}] name corner first last
    set seeds {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend seeds $seed
    }
    set corner_limits [dict get $limits $corner]
    foreach seed $seeds {
        set run [file join $folder mismatch seed$seed]
        ::wigwag::decks::write $run [::reference::deck $name $corner \
            [::wigwag::corners::header $corner_limits $seed] [dict get $widths $name] op]
        lappend runs $run
    }
    if {[catch {::wigwag::decks::run $runs $jobs} message]} {
        ::reference::fail $message
    }

    # Loop gain table
    set loop_columns {candidate corner iref_ua gm1_r hand_db low_db ugf_mhz pm_deg
        gm_db phase180_mhz lc_low_db lc_ugf_mhz lc_pm_deg concern}
    set loop_rows [list [join $loop_columns \t]]
    set op_keys {iref v_x v_y v_pg v_kick}
    foreach instance {xmn1 xmn2 xmp1 xmp2} {
        lappend op_keys gm_$instance gmbs_$instance gds_$instance
    }
    foreach candidate $names {
        foreach loop_corner $::reference::corner_names {
            set base [file join $folder $candidate $loop_corner]
            set op [::reference::results [file join $base inject] $op_keys]
            set small [dict filter $op key g*]
            set resistance [expr {[dict get $op v_x] / [dict get $op iref]}]
            lassign [hand $small $resistance] hand gm1_r
            set inject [figures [file join $base inject] [response [file join $base inject]]]
            set lc [figures [file join $base lc] [response [file join $base lc]]]

            # MN2's gate load is negligible at 1 kHz, so both breaks must agree there
            if {abs([dict get $inject low_db] - [dict get $lc low_db]) > 1} {
                ::reference::fail [format "%s %s: T at 1 kHz is %.1f dB by double injection and %.1f dB by the LC break" \
                    $candidate $loop_corner [dict get $inject low_db] [dict get $lc low_db]]
            }
            set row [list $candidate $loop_corner [format %.4f [expr {[dict get $op iref] * 1e6}]] \
                [format %.2f $gm1_r] [format %.1f [expr {20 * log10($hand)}]]]
            lappend row [format %.1f [dict get $inject low_db]] \
                [format %.3f [expr {[dict get $inject ugf_hz] / 1e6}]] [format %.1f [dict get $inject pm_deg]]
            if {[dict get $inject gm_db] eq "none"} {
                lappend row none none
            } else {
                lappend row [format %.1f [dict get $inject gm_db]] \
                    [format %.2f [expr {[dict get $inject phase180_hz] / 1e6}]]
            }
            lappend row [format %.1f [dict get $lc low_db]] \
                [format %.3f [expr {[dict get $lc ugf_hz] / 1e6}]] [format %.1f [dict get $lc pm_deg]]
            lappend row [expr {[dict get $inject pm_deg] < $concern ? "pm below $concern" : "no"}]
            lappend loop_rows [join $row \t]
        }
    }

    # Mismatch samples; the follower's margin uses the same 4 UT floor as reference.tcl
    set floor [expr {$::reference::weak * $::reference::boltzmann * ([dict get $corner_limits temp] + 273.15)}]
    set spread_columns {seed iref_ua io1_ua vds_xmn2_mv vdsat_xmn2_mv margin_xmn2_mv least_mv least_device v_x v_y v_pg v_kick}
    set spread_rows [list [join $spread_columns \t]]
    set devices [lmap item [::reference::transistors $name [dict get $widths $name]] {lindex $item 0}]
    set keys {iref io1 v_pg v_x v_y v_kick}
    foreach instance $devices {
        lappend keys vds_$instance vdsat_$instance
    }
    set currents {}
    set outputs {}
    set follower {}
    set below 0
    foreach seed $seeds {
        set op [::reference::results [file join $folder mismatch seed$seed] $keys]
        set margins {}
        foreach instance $devices {
            set vdsat [expr {max(abs([dict get $op vdsat_$instance]), $floor)}]
            dict set margins $instance [::wigwag::measure::margin [expr {abs([dict get $op vds_$instance])}] $vdsat]
        }
        lassign [::wigwag::measure::least $margins stability] device least
        set margin [dict get $margins xmn2]
        if {$margin < 0} {
            incr below
        }
        lappend currents [expr {[dict get $op iref] * 1e6}]
        lappend outputs [expr {[dict get $op io1] * 1e6}]
        lappend follower [expr {$margin * 1e3}]
        lappend spread_rows [join [list $seed [format %.4f [lindex $currents end]] [format %.4f [lindex $outputs end]] \
            [format %.1f [expr {abs([dict get $op vds_xmn2]) * 1e3}]] \
            [format %.1f [expr {max(abs([dict get $op vdsat_xmn2]), $floor) * 1e3}]] \
            [format %.1f [lindex $follower end]] [format %.1f [expr {$least * 1e3}]] $device \
            {*}[lmap node {x y pg kick} {format %.3f [dict get $op v_$node]}]] \t]
    }
    set summary {}
    foreach {label values digits} [list iref_ua $currents 4 io1_ua $outputs 4 margin_xmn2_mv $follower 1] {
        set stats [statistics $values]
        lappend summary [format "# %s over seeds %d..%d: mean %.*f, sigma %.*f, min %.*f, max %.*f" $label $first $last \
            {*}[concat {*}[lmap value [dict values $stats] {list $digits $value}]]]
    }
    lappend summary "# seeds with the follower xmn2 below 0 mV margin: $below of [llength $seeds]"

    set channel [open [dict get $options table] w]
    puts $channel "# tclsh study/reference/stability.tcl"
    puts $channel "# loop broken at the gate of the follower xmn2 (g2 from y); T > 0 is negative feedback, closed loop 1/(1 + T)"
    puts $channel "# low_db at 1 kHz; pm from the double injection, lc_* from a 1 GH / 1 F break for comparison; hand_db is T at DC from the op's gm and gds"
    puts $channel [join $loop_rows \n]
    puts $channel "#"
    puts $channel "# $name at $corner with kit mismatch ([dict get $corner_limits process]_mm section, .option seed=N), one run per seed"
    puts $channel "# margin: vds - max(vdsat, $::reference::weak UT); least over the core and output transistors"
    puts $channel [join $summary \n]
    puts $channel [join $spread_rows \n]
    close $channel
    puts [join $loop_rows \n]
    puts [join $summary \n]
}

if {[catch {::stability::main $argv} message]} {
    ::reference::fail [lindex [split $message \n] 0]
}
