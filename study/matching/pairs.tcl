# Mismatch of nfet_01v8 and pfet_01v8 pairs at tt over fixed seeds, fitted per length
# tclsh study/matching/pairs.tcl [--seeds N] [--replicas N] [--jobs N] [--folder DIR] [--table PATH]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::decks
package require wigwag::sizes
source [file join $here pairs_fit.tcl]

namespace eval ::matching::pairs {
    variable lengths {0.15 0.2 0.35 0.5 0.7 1.0 1.4 2.0 2.8}
    variable widths {0.15 {1 5} 0.2 {1.4 6.25} 0.35 {1.4 4} 0.5 {1 2 4} 0.7 {1.4 2.8} 1.0 {1.4 4} 1.4 {1.4 4} 2.0 {1.4 4} 2.8 {1.4 4}}
    variable default_widths {1.4 4}
    # A per um of width at L = 0.35 um, scaled by 0.35/L
    variable densities {0.1e-6 0.5e-6 2e-6 10e-6}
    variable vds 0.3
    # 1:1 pfet pairs at 250 nA, simulated beside the fit and left out of it
    variable checks {{pfet 1.4 0.35 250e-9} {pfet 4 4 250e-9}}
    variable groups {nloop nfet ploop pfet source pfet sink nfet pmirror pfet pcascode pfet nmirror nfet ncascode nfet follower nfet}
}

# Every width and length design/sizes.tcl draws, as {device w l}
proc ::matching::pairs::drawn {sizes} {
    variable groups
    set result {}
    foreach name {cccii1 cccii2} {
        dict for {group device} $groups {
            lassign [dict get $sizes $name groups $group] w l fingers
            if {$fingers > 0} {
                lappend result [list $device $w $l]
            }
        }
    }
    lassign [dict get $sizes local_bias replica] w l
    set l [expr {$l / [dict get $sizes local_bias cascode_share]}]
    lappend result [list nfet $w $l] [list pfet $w $l]
    return [lsort -unique [lmap item $result {
        lassign $item device w l
        list $device [number $w] [number $l]
    }]]
}

proc ::matching::pairs::number {value} {
    return [format %.6g $value]
}

# Points of the study: {device w l current check}
proc ::matching::pairs::points {sizes} {
    variable lengths
    variable widths
    variable default_widths
    variable densities
    variable checks
    set drawn [drawn $sizes]
    set all $lengths
    foreach item $drawn {
        lappend all [number [lindex $item 2]]
    }
    set result {}
    foreach device {nfet pfet} {
        foreach l [lsort -real -unique [lmap length $all {number $length}]] {
            set list $default_widths
            foreach length [dict keys $widths] {
                if {$length == $l} {
                    set list [dict get $widths $length]
                }
            }
            foreach item $drawn {
                lassign $item kind w length
                if {$kind eq $device && $length == $l} {
                    lappend list $w
                }
            }
            foreach w [lsort -real -unique [lmap width $list {number $width}]] {
                foreach density $densities {
                    set current [number [expr {$density * 0.35 / $l * $w}]]
                    lappend result [list $device $w $l $current 0]
                }
            }
        }
    }
    foreach item $checks {
        lappend result [list {*}$item 1]
    }
    return $result
}

# Every run must leave its raw file
proc ::matching::pairs::run_all {folders jobs} {
    ::wigwag::decks::run $folders $jobs
    foreach folder $folders {
        if {![file exists [file join $folder out.raw]]} {
            error "ngspice left no out.raw in $folder (see its run.log)"
        }
    }
}

# Gate sweep of every width and length at V_DS 0.3 V, nominal tt
proc ::matching::pairs::sweep_deck {header points} {
    variable vds
    set lines [list "* Pair devices under a gate sweep at tt" $header "vdd vdd 0 \{vdd\}" \
        "vsweep sn 0 0" "esweep sp 0 vdd sn 1"]
    set saves {}
    foreach key [lsort -unique [lmap point $points {lrange $point 0 2}]] {
        lassign $key device w l
        set tag [tag $key]
        set model [dict get $::matching::kit_models $device]
        if {$device eq "nfet"} {
            lappend lines "vd$tag d$tag 0 $vds" "x$tag d$tag sn 0 0 $model w=$w l=$l"
        } else {
            lappend lines "vd$tag d$tag 0 \{vdd - $vds\}" "x$tag d$tag sp vdd vdd $model w=$w l=$l"
        }
        lappend saves ".save i(vd$tag)"
    }
    lappend lines {*}$saves ".control" "dc vsweep 0 1.8 0.005" "set filetype=ascii" "write out.raw" ".endc" ".end"
    return [join $lines \n]
}

proc ::matching::pairs::tag {key} {
    lassign $key device w l
    return [string map {. p} "[string index $device 0]w${w}l$l"]
}

# V_GS (magnitude) at each point's current from the sweep
proc ::matching::pairs::gate_voltages {raw points} {
    set table [::matching::read_raw $raw]
    set sweep [dict get $table v(v-sweep)]
    set result {}
    foreach point $points {
        lassign $point device w l current
        set name "i(vd[tag [list $device $w $l]])"
        set currents [lmap value [dict get $table $name] {expr {abs($value)}}]
        set found {}
        for {set index 1} {$index < [llength $sweep]} {incr index} {
            set low [lindex $currents [expr {$index - 1}]]
            set high [lindex $currents $index]
            if {$low > 0 && $low <= $current && $high >= $current} {
                set x0 [lindex $sweep [expr {$index - 1}]]
                set x1 [lindex $sweep $index]
                set found [expr {$x0 + ($x1 - $x0) * log($current / $low) / log($high / $low)}]
                break
            }
        }
        if {$found eq ""} {
            error "no gate voltage up to 1.8 V gives [format %.3g $current] A in $device $w/$l"
        }
        lappend result $found
    }
    return $result
}

# All pairs of one run. Devices A and C are diodes at the point's current,
# each with a level shift that puts its drain near V_DS, and device B
# mirrors A with its drain at V_DS. B against A gives the current mismatch
# at one gate voltage, C against A the gate voltage mismatch at one current.
# A servo that held the diodes' drains at V_DS did not converge, so their
# drains follow their own offset and the fit scales them by gm/(gm + gds).
proc ::matching::pairs::pair_deck {title header points gates replicas nominal} {
    variable vds
    set lines [list "* $title" $header "vdd vdd 0 \{vdd\}"]
    set saves {}
    set pair 0
    foreach point $points gate $gates {
        lassign $point device w l current
        set model [dict get $::matching::kit_models $device]
        set shift [format %.6f [expr {$gate - $vds}]]
        for {set replica 0} {$replica < $replicas} {incr replica} {
            set a a$pair
            set b b$pair
            set c c$pair
            if {$device eq "nfet"} {
                foreach diode [list $a $c] {
                    lappend lines "i$diode vdd g$diode $current" "v$diode g$diode d$diode $shift" \
                        "x$diode d$diode g$diode 0 0 $model w=$w l=$l"
                }
                lappend lines "v$b d$b 0 $vds" "x$b d$b g$a 0 0 $model w=$w l=$l"
            } else {
                foreach diode [list $a $c] {
                    lappend lines "i$diode g$diode 0 $current" "v$diode d$diode g$diode $shift" \
                        "x$diode d$diode g$diode vdd vdd $model w=$w l=$l"
                }
                lappend lines "v$b d$b 0 \{vdd - $vds\}" "x$b d$b g$a vdd vdd $model w=$w l=$l"
            }
            lappend saves "i(v$b)" "v(g$a)" "v(g$c)"
            if {$nominal} {
                foreach parameter {gm id gds} {
                    lappend saves "@m.x$b.m$model\[$parameter\]"
                }
            }
            incr pair
        }
    }
    foreach item $saves {
        lappend lines ".save $item"
    }
    lappend lines ".control" "op" "set filetype=ascii" "write out.raw" ".endc" ".end"
    return [join $lines \n]
}

# Per point: gm/ID of the nominal run (one pair a point) and the samples of every seed, as
# lists of ln(I_B/I_A) at one gate voltage and of V_GS,B - V_GS,A
proc ::matching::pairs::collect {nominal seeds points replicas} {
    set table [::matching::read_raw $nominal]
    set pair 0
    set result {}
    foreach point $points {
        set model [dict get $::matching::kit_models [lindex $point 0]]
        set gm [dict get $table "@m.xb$pair.m$model\[gm\]"]
        # ngspice names a saved current parameter i(@m...[id])
        set id [dict get $table "i(@m.xb$pair.m$model\[id\])"]
        set gds [dict get $table "@m.xb$pair.m$model\[gds\]"]
        lappend result [dict create point $point gm_id [expr {abs($gm / $id)}] \
            k [expr {abs($gm) / (abs($gm) + abs($gds))}] ratios {} offsets {} first {}]
        incr pair
    }
    foreach {seed raw} $seeds {
        set table [::matching::read_raw $raw]
        set pair 0
        set index 0
        foreach entry $result {
            set current [lindex [dict get $entry point] 3]
            for {set replica 0} {$replica < $replicas} {incr replica} {
                set ib [expr {abs([dict get $table i(vb$pair)])}]
                dict lappend entry ratios [expr {log($ib / $current)}]
                dict lappend entry offsets [expr {[dict get $table v(gc$pair)] - [dict get $table v(ga$pair)]}]
                if {$replica == 0} {
                    dict lappend entry first [expr {$ib / $current - 1}]
                }
                incr pair
            }
            lset result $index $entry
            incr index
        }
    }
    return $result
}

# Table rows, one per device and length: A_beta and the A_VT of each width
# from one fit, and the row's A_VT over all widths at that A_beta
proc ::matching::pairs::rows {groups replicas seeds} {
    set rows [list [join {device l_um avt_mv_um abeta_pct_um pairs seeds residual_max_pct widths_um avt_by_width_mv_um kit_avt_mv_um} \t]]
    foreach key [lsort -index 1 -real [lsort -index 0 [dict keys $groups]]] {
        set list [dict get $groups $key]
        lassign $key device l
        set each [::matching::fit $list {} 1]
        set fit [::matching::fit $list [dict get $each abeta]]
        set widths [lsort -real [dict keys [dict get $each avt]]]
        set values [lmap w $widths {format %.3f [expr {1e3 * [dict get $each avt $w]}]}]
        set kit [lmap w $widths {format %.3f [expr {1e3 * [::matching::kit_avt $device $w $l]}]}]
        lappend rows [format "%s\t%s\t%.3f\t%.3f\t%d\t%d\t%.1f\t%s\t%s\t%s" $device $l \
            [expr {1e3 * [dict get $fit avt]}] [expr {100 * [dict get $each abeta]}] \
            [expr {[llength $list] * $replicas}] $seeds [expr {100 * [dict get $fit residual]}] \
            [join $widths ,] [join $values ,] [join $kit ,]]
    }
    return $rows
}

proc ::matching::pairs::main {arguments} {
    global root
    set usage "usage: tclsh study/matching/pairs.tcl \[--seeds N\] \[--replicas N\] \[--jobs N\] \[--folder DIR\] \[--table PATH\]"
    set options [dict create --seeds 40 --replicas 4 --jobs 3 \
        --folder [file join $root build matching pairs] --table [file join $root study matching avt.tsv]]
    set options [::wigwag::measure::options $arguments $options $usage]
    foreach key {--seeds --replicas --jobs} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key must be a whole number from 1, not '$value'"
        }
    }
    if {[dict get $options --jobs] > 3} {
        error "--jobs is at most 3 on the shared machine"
    }
    set seeds [dict get $options --seeds]
    set replicas [dict get $options --replicas]
    set jobs [dict get $options --jobs]
    set folder [file normalize [dict get $options --folder]]
    set table [dict get $options --table]

    set sizes [::wigwag::sizes::load [file join $root design sizes.tcl]]
    set corner [dict get [::wigwag::corners::read [file join $root signoff phaser.limits.toml]] tt]
    set points [points $sizes]
    file mkdir $folder

    # gate voltages of the nominal devices
    set sweep [file join $folder sweep]
    ::wigwag::decks::write $sweep [sweep_deck [::wigwag::corners::header $corner] $points]
    run_all [list $sweep] 1
    set gates [gate_voltages [file join $sweep out.raw] $points]

    # the nominal run for gm/ID, then one run per seed
    set nominal [file join $folder nominal]
    ::wigwag::decks::write $nominal [pair_deck "Pairs at tt, no mismatch" [::wigwag::corners::header $corner] \
        $points $gates 1 1]
    set folders {}
    set runs {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set run [file join $folder seed_$seed]
        ::wigwag::decks::write $run [pair_deck "Pairs at tt, seed $seed" [::wigwag::corners::header $corner $seed] \
            $points $gates $replicas 0]
        lappend folders $run
        lappend runs $seed [file join $run out.raw]
    }
    puts "pairs: [llength $points] points of $replicas pairs, $seeds seeds, runs in $folder"
    run_all [linsert $folders 0 $nominal] $jobs
    set entries [collect [file join $nominal out.raw] $runs $points $replicas]

    # one fit per device and length
    set lines [list "device\tw_um\tl_um\tcurrent_a\tgm_id\tk\tsigma_i_pct\tsigma_v_mv\tsamples"]
    set groups [dict create]
    foreach entry $entries {
        lassign [dict get $entry point] device w l current check
        set sigma_i [lindex [::matching::spread [dict get $entry ratios]] 1]
        set sigma_v [lindex [::matching::spread [dict get $entry offsets]] 1]
        lappend lines [format "%s\t%s\t%s\t%.4g\t%.2f\t%.3f\t%.2f\t%.3f\t%d" $device $w $l $current \
            [dict get $entry gm_id] [dict get $entry k] [expr {100 * $sigma_i}] [expr {1e3 * $sigma_v}] [llength [dict get $entry ratios]]]
        if {$check} {
            set first [lrange [dict get $entry first] 0 19]
            puts [format "pairs: check %s %s/%s at %.3g A: gm/ID %.1f, sigma of dI/I %.1f%% (%d pairs), %.1f%% (one pair, seeds 1 to %d)" \
                $device $w $l $current [dict get $entry gm_id] [expr {100 * $sigma_i}] \
                [llength [dict get $entry ratios]] [expr {100 * [lindex [::matching::spread $first] 1]}] [llength $first]]
            continue
        }
        dict lappend groups [list $device $l] [dict create w $w l $l gm_id [dict get $entry gm_id] \
            k [dict get $entry k] sigma_i $sigma_i sigma_v $sigma_v]
    }
    set channel [open [file join $folder points.tsv] w]
    puts $channel [join $lines \n]
    close $channel

    set rows [rows $groups $replicas $seeds]
    set channel [open $table w]
    puts $channel "# generated by [string trim "tclsh study/matching/pairs.tcl [join $arguments]"]; one device: sigma VT = avt_mv_um/sqrt(W L), sigma dbeta/beta = abeta_pct_um/sqrt(W L) in %, a pair's difference sqrt(2) times that; pairs are per seed"
    puts $channel [join $rows \n]
    close $channel
    puts [join $rows \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::matching::pairs::main $argv} message]} {
        puts stderr "pairs: [lindex [split $message \n] 0]"
        exit 1
    }
}
