# Mirror trade study: tclsh study/matching/trade.tcl ?-folder DIR? ?-reuse?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::decks
package require wigwag::sizes
source [file join $here trade_measure.tcl]
source [file join $here trade_decks.tcl]

namespace eval ::trade {
    variable jobs 6
    variable seeds 30
    variable nominal_code 8
    variable top_code 15
    variable points {2e6 2e7}
    # limits of the headroom check in V: the study's margin above saturation,
    # and the X terminal's swing at 20 uA peak-to-peak through Rx1 at slow_cold
    variable margin 0.1
    variable swing 0.04
    # kit mismatch constants of the single device (sw_mm_vth0), V um
    variable kit_avt {n {* 3.356e-3} p {* 5.856e-3}}
}

proc ::trade::fail {message} {
    puts stderr "trade: $message"
    exit 1
}

# Values a deck prints, read from its log by the names it prints them under
proc ::trade::deck_values {folder} {
    set channel [open [file join $folder deck.cir]]
    set text [read $channel]
    close $channel
    set names [lmap {match name} [regexp -all -inline -line {^print (\S+)$} $text] {set name}]
    return [read_values [file join $folder run.log] $names]
}

# Operating points of the core, then every group deck
proc ::trade::simulate {folder reuse} {
    variable groups
    variable seeds
    variable nominal_code
    variable top_code
    variable jobs
    global root

    set sizes [::wigwag::sizes::load [file join $root design sizes.tcl]]
    set corners [::wigwag::corners::read [file join $root signoff phaser.limits.toml]]
    set netlists [lmap cell {cccii1 cccii2 allpass} {file join $root build netlist $cell.spice}]
    set cells [dict create]
    foreach cell {cccii1 cccii2} path [lrange $netlists 0 1] {
        dict set cells $cell [netlist $path $cell]
    }
    set cells [dict merge $cells [dict map {cell data} [core_nets [lindex $netlists 2] $cells] {
        dict merge [dict get $cells $cell] $data
    }]]

    set cases [list [list tt $nominal_code] [list tt $top_code] [list slow_cold $top_code] [list fast_hot $top_code]]
    set runs 0
    set folders {}
    foreach item $cases {
        lassign $item corner code
        set path [file join $folder core ${corner}_$code]
        if {!$reuse} {
            ::wigwag::decks::write $path [core_deck [::wigwag::corners::header [dict get $corners $corner]] $netlists $cells $sizes $code]
        }
        lappend folders $path
    }
    if {!$reuse} {
        incr runs [::wigwag::decks::run $folders $jobs]
    }
    set operating [dict create]
    foreach item $cases path $folders {
        dict set operating $item [deck_values $path]
    }

    set folders {}
    set tt [dict get $corners tt]
    foreach name [dict keys $groups] {
        set loop [expr {[dict get $groups $name kind] eq "loop"}]
        set list [list [list tt $nominal_code ac]]
        if {!$loop} {
            lappend list [list tt $top_code op] [list slow_cold $top_code ac] [list fast_hot $top_code op]
        }
        foreach item $list {
            lassign $item corner code mode
            set path [file join $folder $name ${corner}_$code]
            if {!$reuse} {
                ::wigwag::decks::write $path [group_deck $name [::wigwag::corners::header [dict get $corners $corner]] \
                    $cells $sizes [dict get $operating [list $corner $code]] $code $mode]
            }
            lappend folders $path
        }
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set path [file join $folder $name seed_$seed]
            if {!$reuse} {
                ::wigwag::decks::write $path [group_deck $name [::wigwag::corners::header $tt $seed] \
                    $cells $sizes [dict get $operating [list tt $nominal_code]] $nominal_code mc]
            }
            lappend folders $path
        }
    }
    if {!$reuse} {
        incr runs [::wigwag::decks::run $folders $jobs]
    }
    return [dict create sizes $sizes corners $corners cells $cells operating $operating runs $runs]
}

# Values of every seed's deck of a group
proc ::trade::seed_values {folder name} {
    variable seeds
    set result {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend result [deck_values [file join $folder $name seed_$seed]]
    }
    return $result
}

# Margin above saturation of every device of a candidate at one op, from
# its first finger, as a dict from device to volts
proc ::trade::margins {values index devices} {
    set result [dict create]
    foreach device $devices {
        set key k${index}_[name $device]
        dict set result $device [::wigwag::measure::margin [dict get $values ${key}_vds] [dict get $values ${key}_vdsat]]
    }
    return $result
}

# Voltage of a mirror's diode node and its room against the limit of the
# device it feeds, at one op: M3 (p mirror, d3), M4 (n mirror, d4) or the
# feed cascode (turns). Returns {node room}.
proc ::trade::node_room {mirror values core cell index vdd} {
    variable margin
    variable swing
    set input k${index}_[name [dict get $mirror input]]
    set cascode k${index}_[name [dict get $mirror cascode]]
    set stack [expr {[dict get $values ${input}_vds] + [dict get $values ${cascode}_vds]}]
    set node [expr {[dict get $mirror type] eq "p" ? $vdd - $stack : $stack}]
    if {[dict exists $mirror feed]} {
        set feed k${index}_[name [dict get $mirror feed]]
        set headroom [::wigwag::measure::margin [dict get $values ${feed}_vds] [dict get $values ${feed}_vdsat]]
    } else {
        set x [dict get $core [core_name $cell x v]]
        if {[dict get $mirror type] eq "p"} {
            set headroom [::wigwag::measure::margin [expr {$node - $x}] [dict get $core [core_name $cell XM3 vdsat]]]
        } else {
            set headroom [::wigwag::measure::margin [expr {$x - $node}] [dict get $core [core_name $cell XM4 vdsat]]]
        }
    }
    return [list $node [expr {$headroom - $margin - $swing}]]
}

# A number formatted after scaling, or a word such as unstable as it is
proc ::trade::shown {pattern value {scale 1}} {
    if {![::wigwag::finite $value]} {
        return $value
    }
    return [format $pattern [expr {$value * $scale}]]
}

# Rows of one mirror group, one an output and candidate
proc ::trade::mirror_rows {folder name data avt} {
    variable groups
    variable units
    variable points
    variable nominal_code
    variable top_code
    variable cox
    set group [dict get $groups $name]
    set cell [dict get $group cell]
    set sizes [dict get $data sizes]
    set cells [dict get $data cells]
    set roles [group_devices $cells $sizes $name]
    set operating [dict get $data operating]
    set seeds [seed_values $folder $name]
    set corners {tt slow_cold fast_hot}
    set nominal [deck_values [file join $folder $name tt_$nominal_code]]
    foreach corner $corners {
        dict set tops $corner [deck_values [file join $folder $name ${corner}_$top_code]]
    }
    set core [dict get $operating [list tt $nominal_code]]

    set rows {}
    set index 0
    foreach unit $units {
        incr index
        lassign $unit uw ul uf

        # area, capacitance and current of the whole group
        set gate_area 0.0
        set gate_cap 0.0
        set row_area 0.0
        set current 0.0
        foreach mirror [dict get $group mirrors] {
            set row {}
            foreach device [concat [list [dict get $mirror input] [dict get $mirror cascode]] [dict get $mirror outputs]] {
                lassign [dict get $roles $device] role type count
                if {$role eq "mirror"} {
                    set fingers [expr {$count * $uf}]
                    set gate_area [expr {$gate_area + $fingers * $uw * $ul}]
                    set key k${index}_[name $device]
                    set each [expr {[dict get $nominal ${key}_cgg] + [dict get $nominal ${key}_cgso] + [dict get $nominal ${key}_cgdo]}]
                    set gate_cap [expr {$gate_cap + $fingers * $each}]
                    lappend row [list $uw $ul $fingers]
                } else {
                    lassign [dict get $cells $cell devices $device] - - - - - w l m
                    lappend row [list $w $l $m]
                }
            }
            set row_area [expr {$row_area + [row_area $row]}]
            set current [expr {$current + [dict get $core [core_name $cell [dict get $mirror input] id]]}]
            foreach {output cascode} [dict get $mirror outputs] {
                set current [expr {$current + abs([dict get $nominal k${index}_[name $output]])}]
            }
        }

        # headroom: every device's margin at code 15 and each diode node
        set least_top {}
        set rooms [dict create]
        foreach corner $corners {
            set values [dict get $tops $corner]
            set stack {}
            foreach mirror [dict get $group mirrors] {
                lappend stack [dict get $mirror input] [dict get $mirror cascode] {*}[dict get $mirror outputs]
            }
            set all [margins $values $index $stack]
            set least [least $all]
            dict set least_top $corner $least
            foreach mirror [dict get $group mirrors] {
                set vdd [dict get $data corners $corner vdd]
                dict set rooms $corner [dict get $mirror input] \
                    [node_room $mirror $values [dict get $operating [list $corner $top_code]] $cell $index $vdd]
            }
        }
        set worst [least [dict map {corner item} $least_top {lindex $item 1}]]

        foreach mirror [dict get $group mirrors] {
            set type [dict get $mirror type]
            set input [dict get $mirror input]
            set input_current [dict get $core [core_name $cell $input id]]
            set key k${index}_[name $input]
            set gm_id [expr {[dict get $nominal ${key}_gm] / [dict get $nominal ${key}_id]}]
            set diode [dict get [dict get $tops slow_cold] ${key}_vgs]
            lassign [dict get $rooms slow_cold $input] node room
            set net [lindex [dict get $cells $cell devices [dict get $mirror cascode]] 0]
            set core_node [dict get $operating [list slow_cold $top_code] [core_name $cell $net v]]
            set room_least [least [dict map {corner item} $rooms {lindex [dict get $item $input] 1}]]
            set units_in [lindex [dict get $roles $input] 2]
            set constant [avt_at $avt $type $ul]

            foreach {output cascode} [dict get $mirror outputs] {
                set units_out [lindex [dict get $roles $output] 2]
                set ratio [expr {double($units_out) / $units_in}]
                set samples [lmap values $seeds {
                    expr {abs([dict get $values k${index}_[name $output]]) / $input_current / $ratio}
                }]
                lassign [spread $samples] mean sigma
                set exact [expr {abs([dict get $nominal k${index}_[name $output]]) / $input_current / $ratio}]
                set speeds {}
                foreach corner {tt slow_cold} code [list $nominal_code $top_code] {
                    set path [file join $folder $name ${corner}_$code ac_k$index.txt]
                    set table [::wigwag::measure::read_columns trade $path \
                        [list frequency k${index}_[name $output]_re k${index}_[name $output]_im]]
                    if {[catch {speed [dict get $table frequency] [dict get $table k${index}_[name $output]_re] \
                            [dict get $table k${index}_[name $output]_im] $points} speed]} {
                        if {![regexp {^trade: (unstable|marginal),} $speed -> word]} {
                            error "$name, [unit_name $unit], $output at $corner: $speed"
                        }
                        puts stderr "trade: $name, [unit_name $unit], $output at $corner: [string range $speed 7 end]"
                        set speed [dict create f45 $word peak $word lags [list 0 $word 0 $word]]
                    }
                    lappend speeds $speed
                }
                lassign $speeds fast slow
                if {[::wigwag::finite [dict get $fast f45]]} {
                    set estimate [format %.3g [expr {1e6 * [estimate [dict get $fast f45] $gm_id $constant $sigma]}]]
                } else {
                    set estimate [dict get $fast f45]
                }
                lappend rows [dict create group $name unit [unit_name $unit] output $output \
                    units $units_in:$units_out ratio [format %.4g $ratio] sigma_pct [format %.2f [expr {100 * $sigma}]] \
                    mean_error_pct [format %+.2f [expr {100 * ($mean - 1)}]] \
                    nominal_error_pct [format %+.2f [expr {100 * ($exact - 1)}]] \
                    f45_tt_mhz [shown %.1f [dict get $fast f45] 1e-6] \
                    lag_2mhz_tt_deg [shown %.2f [lindex [dict get $fast lags] 1]] \
                    lag_20mhz_tt_deg [shown %.2f [lindex [dict get $fast lags] 3]] \
                    peak_tt_db [shown %.2f [dict get $fast peak]] \
                    f45_slow_cold_mhz [shown %.1f [dict get $slow f45] 1e-6] \
                    lag_2mhz_slow_cold_deg [shown %.2f [lindex [dict get $slow lags] 1]] \
                    lag_20mhz_slow_cold_deg [shown %.2f [lindex [dict get $slow lags] 3]] \
                    peak_slow_cold_db [shown %.2f [dict get $slow peak]] \
                    gm_id [format %.1f $gm_id] \
                    cox_area_ff [format %.1f [expr {$gate_area * $cox * 1e15}]] \
                    gate_cap_ff [format %.1f [expr {$gate_cap * 1e15}]] \
                    diode_slow_cold_v [format %.3f $diode] node_slow_cold_v [format %.3f $node] \
                    node_core_slow_cold_v [format %.3f $core_node] \
                    room_slow_cold_mv [format %.0f [expr {1e3 * $room}]] \
                    room_least_mv [format %.0f [expr {1e3 * [lindex $room_least 1]}]] room_least_corner [lindex $room_least 0] \
                    margin_slow_cold_mv [format %.0f [expr {1e3 * [lindex [dict get $least_top slow_cold] 1]}]] \
                    margin_slow_cold_device [lindex [dict get $least_top slow_cold] 0] \
                    margin_least_mv [format %.0f [expr {1e3 * [lindex $worst 1]}]] \
                    margin_least_where "[lindex [dict get $least_top [lindex $worst 0]] 0] [lindex $worst 0]" \
                    input_ua [format %.3f [expr {1e6 * $input_current}]] group_ua [format %.2f [expr {1e6 * $current}]] \
                    gate_area_um2 [format %.2f $gate_area] row_area_um2 [format %.1f $row_area] \
                    avt_mv_um [format %.3f [expr {1e3 * $constant}]] \
                    estimate_ua $estimate cap_a_ff - cap_b_ff -]
            }
        }
    }
    return $rows
}

# Rows of the X-stage loop: M3 and M4 over IO and their mean, with the
# capacitance of nodes a and b
proc ::trade::loop_rows {folder name data} {
    variable loop_units
    variable nominal_code
    variable cox
    set sizes [dict get $data sizes]
    set cells [dict get $data cells]
    set io [dict get $data operating [list tt $nominal_code] [core_name cccii2 XM1 id]]
    set seeds [seed_values $folder $name]
    set nominal [deck_values [file join $folder $name tt_$nominal_code]]
    set rows {}
    set index 0
    foreach pair $loop_units {
        incr index
        set gate_area 0.0
        set gate_cap 0.0
        set groups [dict create]
        foreach device {XM1 XM2 XM3 XM4} {
            lassign [dict get $cells cccii2 devices $device] - - - - type w l m
            set group [expr {$type eq "n" ? "nloop" : "ploop"}]
            lassign [lindex $pair [expr {$type eq "n" ? 0 : 1}]] uw ul uf
            set fingers [expr {$m / [lindex [dict get $sizes cccii2 groups $group] 2] * $uf}]
            set gate_area [expr {$gate_area + $fingers * $uw * $ul}]
            set key k${index}_[name $device]
            set each [expr {[dict get $nominal ${key}_cgg] + [dict get $nominal ${key}_cgso] + [dict get $nominal ${key}_cgdo]}]
            set gate_cap [expr {$gate_cap + $fingers * $each}]
            dict lappend groups $group [list $uw $ul $fingers]
        }
        set row_area [expr {[row_area [dict get $groups nloop]] + [row_area [dict get $groups ploop]]}]
        set iq [expr {(abs([dict get $nominal k${index}_xm3]) + abs([dict get $nominal k${index}_xm4])) / 2}]
        foreach output {XM3 XM4 Iq} {
            set samples [lmap values $seeds {
                set three [expr {abs([dict get $values k${index}_xm3]) / $io}]
                set four [expr {abs([dict get $values k${index}_xm4]) / $io}]
                expr {$output eq "XM3" ? $three : $output eq "XM4" ? $four : ($three + $four) / 2}
            }]
            lassign [spread $samples] mean sigma
            set three [expr {abs([dict get $nominal k${index}_xm3]) / $io}]
            set four [expr {abs([dict get $nominal k${index}_xm4]) / $io}]
            set exact [expr {$output eq "XM3" ? $three : $output eq "XM4" ? $four : ($three + $four) / 2}]
            set gm_id -
            if {$output ne "Iq"} {
                set key k${index}_[name $output]
                set gm_id [format %.1f [expr {[dict get $nominal ${key}_gm] / [dict get $nominal ${key}_id]}]]
            }
            set nominal_ratio [dict get $sizes cccii2 units xstage]
            lappend rows [dict create group $name unit [loop_name $pair] output $output \
                units 1:$nominal_ratio ratio $nominal_ratio sigma_pct [format %.2f [expr {100 * $sigma}]] \
                mean_error_pct [format %+.2f [expr {100 * ($mean / $nominal_ratio - 1)}]] \
                nominal_error_pct [format %+.2f [expr {100 * ($exact / $nominal_ratio - 1)}]] \
                f45_tt_mhz - lag_2mhz_tt_deg - lag_20mhz_tt_deg - peak_tt_db - f45_slow_cold_mhz - lag_2mhz_slow_cold_deg - \
                lag_20mhz_slow_cold_deg - peak_slow_cold_db - gm_id $gm_id \
                cox_area_ff [format %.1f [expr {$gate_area * $cox * 1e15}]] \
                gate_cap_ff [format %.1f [expr {$gate_cap * 1e15}]] \
                diode_slow_cold_v - node_slow_cold_v - node_core_slow_cold_v - room_slow_cold_mv - room_least_mv - room_least_corner - \
                margin_slow_cold_mv - margin_slow_cold_device - margin_least_mv - margin_least_where - \
                input_ua [format %.3f [expr {1e6 * $io}]] group_ua [format %.2f [expr {1e6 * ($io + $iq)}]] \
                gate_area_um2 [format %.2f $gate_area] row_area_um2 [format %.1f $row_area] \
                avt_mv_um - estimate_ua - \
                cap_a_ff [format %.1f [expr {1e15 * [dict get $nominal k${index}_ca]}]] \
                cap_b_ff [format %.1f [expr {1e15 * [dict get $nominal k${index}_cb]}]]]
        }
    }
    return $rows
}

namespace eval ::trade {
    variable columns {
        group unit output units ratio sigma_pct mean_error_pct nominal_error_pct
        f45_tt_mhz lag_2mhz_tt_deg lag_20mhz_tt_deg peak_tt_db
        f45_slow_cold_mhz lag_2mhz_slow_cold_deg lag_20mhz_slow_cold_deg peak_slow_cold_db
        gm_id cox_area_ff gate_cap_ff cap_a_ff cap_b_ff
        diode_slow_cold_v node_slow_cold_v node_core_slow_cold_v room_slow_cold_mv room_least_mv room_least_corner
        margin_slow_cold_mv margin_slow_cold_device margin_least_mv margin_least_where
        input_ua group_ua gate_area_um2 row_area_um2 avt_mv_um estimate_ua
    }
    variable titles {
        cccii1_p {CCCII1 p mirror} cccii1_n {CCCII1 n mirror} cccii1_turn {CCCII1 turn mirrors}
        cccii2_p {CCCII2 p mirror} cccii2_n {CCCII2 n mirror} cccii2_loop {CCCII2 X-stage loop}
    }
}

proc ::trade::write_table {path command rows} {
    variable columns
    set lines [list "# generated by $command" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The least or greatest of named values as {name value}, or the first that
# is unstable or marginal
proc ::trade::worst {pick values} {
    dict for {name value} $values {
        if {$value in {unstable marginal}} {
            return [list $name $value]
        }
    }
    return [$pick $values]
}

# Opening lines of the Markdown tables
proc ::trade::preface {command} {
    variable seeds
    variable margin
    variable swing
    set text [format {Written by `%s` into study/matching/trade.tsv; decks in the run folder.

Each group is simulated alone: its input diode and cascode (for a p mirror also the nfet follower and its sink), every output with its cascode into a source at the drain voltage the allpass core gives it, the cascode and follower sink gates at the core's own voltages, and an ideal input current equal to the core's at each corner and code. σ is the spread of each output's current ratio over %d mismatch seeds at tt, code 8, with every finger its own instance, so each σ is uncertain by about 13%%. f45 is where the output lags its input by 45°, and the peak is the largest gain over the low-frequency gain. A p mirror marked unstable has its follower loop's poles in the right half plane with the ideal input, since its phase rises through the peak.

The node room is d3 - X - VDSAT(M3) for a p mirror, X - d4 - VDSAT(M4) for an n mirror and VDS - VDSAT of the feeding cascode for a turn, less %.0f mV of margin and %.0f mV of swing, at slow_cold, code 15, with X and both VDSAT from the core. The margins are VDS - VDSAT of the group's mirror devices and cascodes at code 15. Areas are the gate area of the mirror devices and the row of the mirror devices and their cascodes by the layout generator's footprint arithmetic, without tap rings and wells. The current does not depend on the unit at a given ratio.
} $command $seeds [expr {1e3 * $margin}] [expr {1e3 * $swing}]]
    return $text
}

# Rows of one group, and its outputs and candidates in order
proc ::trade::group_rows {name rows} {
    set kept [lmap row $rows {expr {[dict get $row group] eq $name ? $row : [continue]}}]
    set outputs {}
    set candidates {}
    foreach row $kept {
        if {[dict get $row output] ni $outputs} {lappend outputs [dict get $row output]}
        if {[dict get $row unit] ni $candidates} {lappend candidates [dict get $row unit]}
    }
    return [list $kept $outputs $candidates]
}

# A candidate's rows as a dict from output to row
proc ::trade::by_output {rows candidate} {
    set result [dict create]
    foreach row $rows {
        if {[dict get $row unit] eq $candidate} {
            dict set result [dict get $row output] $row
        }
    }
    return $result
}

# Markdown table of one group, one line a candidate
proc ::trade::group_table {name rows avt_source} {
    variable titles
    lassign [group_rows $name $rows] rows outputs candidates
    set first [lindex $rows 0]
    set lines [list "### [dict get $titles $name]" ""]

    if {[dict get $first output] eq "XM3"} {
        lappend lines [format "M3:M1 and M4:M2 are 4:1 as drawn. The input branch carries %s µA at tt, code 8, and the loop %s µA with M3, whatever the unit. Iq is the mean of M3 and M4, and its nominal Iq/IO (no mismatch) is read against 4, because f0 moves with it." \
            [dict get $first input_ua] [dict get $first group_ua]] ""
        lappend lines "| unit | gate area (µm²) | row area (µm²) | node a (fF) | node b (fF) | σ M3/IO (%) | σ M4/IO (%) | σ Iq/IO (%) | Iq/IO from 4, nominal (%) | gm/ID M3, M4 |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
        foreach candidate $candidates {
            set by [by_output $rows $candidate]
            set iq [dict get $by Iq]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s, %s |" $candidate \
                [dict get $iq gate_area_um2] [dict get $iq row_area_um2] [dict get $iq cap_a_ff] [dict get $iq cap_b_ff] \
                [dict get $by XM3 sigma_pct] [dict get $by XM4 sigma_pct] [dict get $iq sigma_pct] \
                [dict get $iq nominal_error_pct] [dict get $by XM3 gm_id] [dict get $by XM4 gm_id]]
        }
        return [join $lines \n]
    }

    set gains [join [lmap output $outputs {
        format "%s %s" $output [dict get [by_output $rows [lindex $candidates 0]] $output units]
    }] ", "]
    set constants [lsort -real -unique [lmap row $rows {dict get $row avt_mv_um}]]
    lappend lines [format "Units as drawn (input:output) %s. The input carries %s µA at tt, code 8, and the group %s µA, whatever the unit. The estimate takes A_VT at the unit's length from %s (%s to %s mV·µm), with the simulated σ, f45 and gm/ID at tt, code 8, and is to be set against the input current." \
        $gains [join [lsort -unique [lmap row $rows {dict get $row input_ua}]] " and "] [dict get $first group_ua] \
        $avt_source [lindex $constants 0] [lindex $constants end]] ""
    lappend lines "| unit | gate area (µm²) | row area (µm²) | Cox·WL, op (fF) | σ (%), [join $outputs {, }] | f45 at tt, slowest (MHz) | lag at 2 MHz, tt / slow_cold (deg) | lag at 20 MHz, tt / slow_cold (deg) | peak, slow_cold (dB) | diode at slow_cold (V) | node room at slow_cold (mV) | least margin, slow_cold (mV) | least margin, 3 corners (mV) | estimate (µA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach candidate $candidates {
        set by [by_output $rows $candidate]
        set row [dict get $by [lindex $outputs 0]]
        set slowest [worst least [dict map {output item} $by {dict get $item f45_tt_mhz}]]
        foreach column {lag_2mhz_tt_deg lag_2mhz_slow_cold_deg lag_20mhz_tt_deg lag_20mhz_slow_cold_deg peak_slow_cold_db} {
            set $column [lindex [worst greatest [dict map {output item} $by {dict get $item $column}]] 1]
        }
        set diodes [join [lsort -unique [dict values [dict map {output item} $by {dict get $item diode_slow_cold_v}]]] ", "]
        set room [least [dict map {output item} $by {dict get $item room_slow_cold_mv}]]
        lappend lines [format "| %s | %s | %s | %s, %s | %s | %s | %s / %s | %s / %s | %s | %s | %s | %s (%s) | %s (%s) | %s |" $candidate \
            [dict get $row gate_area_um2] [dict get $row row_area_um2] [dict get $row cox_area_ff] [dict get $row gate_cap_ff] \
            [join [lmap output $outputs {dict get $by $output sigma_pct}] " / "] [lindex $slowest 1] \
            $lag_2mhz_tt_deg $lag_2mhz_slow_cold_deg $lag_20mhz_tt_deg $lag_20mhz_slow_cold_deg $peak_slow_cold_db \
            $diodes [lindex $room 1] [dict get $row margin_slow_cold_mv] [dict get $row margin_slow_cold_device] \
            [dict get $row margin_least_mv] [dict get $row margin_least_where] \
            [join [lmap output $outputs {dict get $by $output estimate_ua}] " / "]]
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    set folder [file join $root build matching trade]
    set reuse 0
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -folder {set arguments [lassign $arguments folder]}
            -reuse {set reuse 1}
            default {::trade::fail "unknown option '$option' (use -folder DIR and -reuse)"}
        }
    }
    if {$folder eq ""} {
        ::trade::fail "-folder needs a folder"
    }

    # A_VT fitted per length by the matching study, or the kit's constants
    # until that table exists
    set avt_path [file join $here avt.tsv]
    if {[file exists $avt_path]} {
        if {[catch {::trade::read_avt $avt_path} avt]} {
            ::trade::fail $avt
        }
        set avt_source "the single-device fit per length of the matching study's pairs"
    } else {
        set avt $::trade::kit_avt
        set avt_source "the kit's sw_mm_vth0"
    }

    set start [clock seconds]
    if {[catch {::trade::simulate $folder $reuse} data]} {
        ::trade::fail $data
    }
    set rows {}
    foreach name [dict keys $::trade::groups] {
        if {[dict get $::trade::groups $name kind] eq "loop"} {
            set failed [catch {::trade::loop_rows $folder $name $data} result]
        } else {
            set failed [catch {::trade::mirror_rows $folder $name $data $avt} result]
        }
        if {$failed} {
            ::trade::fail $result
        }
        lappend rows {*}$result
    }
    ::trade::write_table [file join $here trade.tsv] [string trim "tclsh study/matching/trade.tcl [join $argv]"] $rows
    set tables [lmap name [dict keys $::trade::groups] {::trade::group_table $name $rows $avt_source}]
    set path [file join $folder tables.md]
    set channel [open $path w]
    puts $channel [::trade::preface [string trim "tclsh study/matching/trade.tcl [join $argv]"]]
    puts $channel [join $tables \n\n]
    close $channel
    puts "trade: [dict get $data runs] ngspice runs, [expr {[clock seconds] - $start}] s, tables in $path"
}
