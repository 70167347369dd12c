# Conveyor X-stage study: tclsh study/conveyor/run.tcl [variant ...]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::measure
package require wigwag::sizes
source [file join $here candidates.tcl]
source [file join $here benches.tcl]
source [file join $here sizes.tcl]

set build [file join $root build study conveyor]
set jobs [expr {max(1, [exec nproc] - 1)}]
set corners [wigwag::corners::read [file join $root signoff phaser.limits.toml]]
set design_frequency 2e6
set names [expr {$argc > 0 ? $argv : [dict keys $::study::variants]}]
foreach name $names {
    if {![dict exists $::study::variants $name]} {
        puts stderr "study: no variant '$name'"
        exit 2
    }
}

proc run_all {folders} {
    global jobs
    ::study::run_all $folders $jobs
}

interp alias {} write_deck {} ::study::write_deck

proc printed {folder name} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "study: $folder has no run.log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern "^[string map {[ \\[ ] \\] ( \\( ) \\) . \\.} $name] = (\\S+)"
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "study: $folder printed no $name"
    }
    return $value
}

# vx - vy at -12 uA and +12 uA less its value at zero, from a transfer deck
proc transfer {folder} {
    set swing [dict get [table $folder] swing]
    if {[llength $swing] != 3} {
        error "study: $folder holds [llength $swing] transfer points, not 3"
    }
    lassign $swing low zero high
    return [list [expr {$low - $zero}] [expr {$high - $zero}]]
}

proc table {folder} {
    return [wigwag::measure::read_table [file join $folder data.txt]]
}

# Stores a figure, or the reason it is missing
proc record {key name script} {
    global results
    if {[catch {uplevel 1 $script} value]} {
        dict set results $key $name "error: [lindex [split $value \n] 0]"
    } else {
        dict set results $key $name $value
    }
}

proc variant {name} {
    return [dict get $::study::variants $name]
}

set wrdata_setup {set wr_singlescale
set wr_vecnames
option numdgt=10}
set results [dict create]

# Phase 1: each conveyor alone, X driven, every other terminal at vcm; at
# fast_hot also with every bias 10% higher, and CCCII2 with X held and Y driven
proc lone_control {sizes} {
    global wrdata_setup
    set lines [list .control $wrdata_setup op]
    lappend lines "print i(vdc) i(vdd) @m.xc.xm3.msky130_fd_pr__nfet_01v8\[id\] @m.xc.xm4.msky130_fd_pr__pfet_01v8\[id\] v(x)-v(y)"
    lappend lines "ac dec 40 1e3 1e9" "let rxr = real(v(x))" "let rxi = imag(v(x))"
    set vectors {rxr rxi}
    foreach port [study::output_ports $sizes] {
        if {[dict get $sizes units $port] == 0} continue
        set sign [expr {[string match zp* $port] ? "" : "-"}]
        lappend lines "let ${port}r = real(${sign}i(v$port))" "let ${port}i = imag(${sign}i(v$port))"
        lappend vectors ${port}r ${port}i
    }
    lappend lines "wrdata data.txt $vectors" .endc
    return $lines
}
set lone_cases {cccii1 8 cccii2 8 cccii2 15}

# X-stage transfer of CCCII2 alone: vx - vy with 12 uA driven out of and into X
set transfer_control [list .control $wrdata_setup "dc ix -12u 12u 12u" "let swing = v(x) - v(y)" "wrdata data.txt swing" .endc]

set folders {}
foreach name $names {
    set candidate [dict get [variant $name] candidate]
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        foreach {conveyor code} $lone_cases {
            set sizes [dict get [variant $name] $conveyor]
            set cases [list lone_${conveyor}_$code 1]
            if {$corner eq "fast_hot" && ($conveyor eq "cccii1" || $code == 15)} {
                lappend cases lone_${conveyor}_${code}_high 1.1
            }
            foreach {bench scale} $cases {
                set folder [file join $build $name $corner $bench]
                write_deck $folder [study::lone_deck "$name $conveyor alone, $corner, code $code, bias x$scale" $header \
                    $candidate $sizes $code [lone_control $sizes] [list bias_scale $scale]]
                lappend folders $folder
            }
        }
        set folder [file join $build $name $corner transfer_cccii2_8]
        write_deck $folder [study::lone_deck "$name cccii2 X transfer, $corner, code 8" $header \
            $candidate [dict get [variant $name] cccii2] 8 $transfer_control]
        lappend folders $folder
    }
}
puts "phase 1: [llength $folders] decks"
run_all $folders

foreach name $names {
    foreach corner [dict keys $corners] {
        foreach {conveyor code} $lone_cases {
            set sizes [dict get [variant $name] $conveyor]
            set folder [file join $build $name $corner lone_${conveyor}_$code]
            set key [list $name $corner $conveyor $code]
            set io [study::bias_current $sizes $code]
            dict set results $key io $io
            record $key rx {
                set data [table $folder]
                expr {hypot([lindex [dict get $data rxr] 0], [lindex [dict get $data rxi] 0])}
            }
            record $key iq_io {
                expr {[printed $folder @m.xc.xm3.msky130_fd_pr__nfet_01v8\[id\]] / ([dict get $sizes units xstage] * $io)}
            }
            record $key supply {printed $folder i(vdc)}
            record $key branches {expr {-[printed $folder i(vdd)] - [printed $folder i(vdc)]}}
            record $key offset {printed $folder v(x)-v(y)}
            set units [dict get $sizes units]
            foreach port [study::output_ports $sizes] {
                if {[dict get $units $port] == 0} continue
                set nominal [expr {double([dict get $units $port]) / [dict get $units input]}]
                record $key e_$port {
                    expr {[lindex [dict get [table $folder] ${port}r] 0] / $nominal - 1.0}
                }
            }
            set folder [file join $build $name $corner lone_${conveyor}_${code}_high]
            if {[file isdirectory $folder]} {
                record $key supply_high {printed $folder i(vdc)}
                record $key branches_high {expr {-[printed $folder i(vdd)] - [printed $folder i(vdc)]}}
            }
        }
    }
}

# Capacitor of each variant for the design frequency at tt, code 8
set capacitors [dict create]
foreach name $names {
    set g2 [lindex [dict get [variant $name] gains] 1]
    set rx2 [dict get $results [list $name tt cccii2 8] rx]
    if {[string is double -strict $rx2]} {
        dict set capacitors $name [expr {$g2 / (2 * acos(-1) * $design_frequency * $rx2)}]
    }
}

# Operating points as nodesets for the loop decks. Node cap is swept near vcm
# by a source, and the point where that source carries no current while the
# loop pulls back toward it is the wanted operating point.
proc pin_control {vcm} {
    set low [expr {$vcm - 0.08}]
    set high [expr {$vcm + 0.08}]
    return [list "iin 0 iin dc 0" .control "dc vpin $low $high 0.002" \
        "meas dc vzero when i(vpin)=0 fall=1" "let vz = vzero" {alter vpin dc = $&vz} op "print all" .endc]
}

# The capacitor and the lead resistor of a variant at each corner
proc passive_deck {title header variant farads} {
    set lines [list "* $title" $header [study::capacitor c $farads] "vc c 0 dc 0 ac 1"]
    set prints {}
    if {[lindex [dict get $variant rz] 0] eq "res_high_po"} {
        lassign [dict get $variant rz] kind width length
        lappend lines "xr r 0 0 sky130_fd_pr__res_high_po w=$width l=$length" "ir 0 r 1e-6"
        lappend prints "let rz = v(r) / 1e-6" "print rz"
    }
    lappend lines .control op {*}$prints "ac lin 1 1e6 1e6" "let farads = -imag(i(vc)) / (2 * pi * 1e6)" \
        "print farads" .endc .end
    return [join $lines \n]
}

set folders {}
foreach name [dict keys $capacitors] {
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        foreach code {0 8 15} {
            set folder [file join $build $name $corner pin_$code]
            write_deck $folder [study::loop_deck "$name loop pinned, $corner, code $code" $header \
                [variant $name] pin $code [pin_control [dict get $corners $corner params vcm]]]
            lappend folders $folder
        }
        set folder [file join $build $name $corner passives]
        write_deck $folder [passive_deck "$name capacitor and lead resistor, $corner" $header [variant $name] \
            [dict get $capacitors $name]]
        lappend folders $folder
    }
}
run_all $folders

# CCCII2 alone with X held at vcm and Y driven at the loop's operating point:
# its Y conductance, a second figure beside the probe in the loop
set gy_control [list .control op "ac lin 1 1e3 1e3" "let gy = real(-i(vy))" "print gy" .endc]
set folders {}
foreach name [dict keys $capacitors] {
    set candidate [dict get [variant $name] candidate]
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        set level [printed [file join $build $name $corner pin_8] cap]
        set folder [file join $build $name $corner gy_cccii2_8]
        write_deck $folder [study::lone_deck "$name cccii2 Y conductance, $corner, code 8" $header \
            $candidate [dict get [variant $name] cccii2] 8 $gy_control [list drive y level $level]]
        lappend folders $folder
    }
}
run_all $folders

set pins [dict create]
foreach name [dict keys $capacitors] {
    foreach corner [dict keys $corners] {
        record [list $name $corner cccii2 8] gy {printed [file join $build $name $corner gy_cccii2_8] gy}
        record [list $name $corner cccii2 8] transfer {transfer [file join $build $name $corner transfer_cccii2_8]}
        foreach code {0 8 15} {
            dict set pins $name $corner $code [study::read_nodesets [file join $build $name $corner pin_$code run.log]]
        }
        set key [list $name $corner passives]
        set folder [file join $build $name $corner passives]
        record $key farads {printed $folder farads}
        if {[lindex [dict get [variant $name] rz] 0] eq "res_high_po"} {
            record $key rz {printed $folder rz}
        } elseif {[study::has_rz [variant $name]]} {
            dict set results $key rz [lindex [dict get [variant $name] rz] 1]
        }
    }
}
proc use_pins {name corner} {
    set ::study::nodesets [dict get $::pins $name $corner]
}

# Deck options for Rz at 1 and 1.3 times its value; a drawn Rz gets the
# extra 0.3 times its resistance at that corner as an ideal resistor
proc rz_cases {name corner} {
    global results
    set cases [list "" {}]
    if {[study::has_rz [variant $name]]} {
        set extra 0
        if {[lindex [dict get [variant $name] rz] 0] eq "res_high_po"} {
            set extra [expr {0.3 * [dict get $results [list $name $corner passives] rz]}]
        }
        lappend cases 13 [list rz_scale 1.3 rz_extra $extra]
    }
    return $cases
}

# Phase 2: loop AC at codes 0, 8 and 15 up to 1 GHz, with Rz at 1 and 1.3 times
set control_ac "
.control
$wrdata_setup
ac dec 40 1e3 1e9
let ixr = real(i(vsx1))
let ixi = imag(i(vsx1))
let iyr = real(i(vsy2))
let iyi = imag(i(vsy2))
let x2r = real(i(vsx2))
let x2i = imag(i(vsx2))
wrdata data.txt ixr ixi iyr iyi x2r x2i
ac dec 400 1e6 1e9
let ixr = real(i(vsx1))
let ixi = imag(i(vsx1))
wrdata fine.txt ixr ixi
.endc"
set folders {}
foreach name [dict keys $capacitors] {
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        use_pins $name $corner
        foreach code {0 8 15} {
            foreach {suffix options} [rz_cases $name $corner] {
                set folder [file join $build $name $corner ac${suffix}_$code]
                write_deck $folder [study::loop_deck "$name loop ac, $corner, code $code" $header [variant $name] \
                    [dict get $capacitors $name] $code [concat [list "iin 0 iin dc 0 ac 1"] [split $control_ac \n]] $options]
                lappend folders $folder
            }
        }
    }
}
puts "phase 2: [llength $folders] decks"
run_all $folders

proc lag {data frequency port} {
    set phases [wigwag::measure::unwrap [dict get $data ${port}r] [dict get $data ${port}i]]
    return [expr {-[wigwag::measure::at [dict get $data frequency] $phases $frequency]}]
}

proc crossing {data} {
    set phases [wigwag::measure::unwrap [dict get $data ixr] [dict get $data ixi]]
    if {[lindex $phases 0] < 0} {
        set phases [lmap phase $phases {expr {$phase + 360}}]
    }
    return [wigwag::measure::crossing [dict get $data frequency] $phases 90]
}

foreach name [dict keys $capacitors] {
    set g2 [lindex [dict get [variant $name] gains] 1]
    foreach corner [dict keys $corners] {
        foreach code {0 8 15} {
            set key [list $name $corner loop $code]
            foreach {suffix options} [rz_cases $name $corner] {
                set folder [file join $build $name $corner ac${suffix}_$code]
                record $key f0$suffix {crossing [table $folder]}
                set f0 [dict get $results $key f0$suffix]
                if {![string is double -strict $f0]} continue
                record $key band$suffix {
                    set data [table $folder]
                    wigwag::measure::band_split [dict get $data frequency] \
                        [wigwag::measure::gain_db [dict get $data ixr] [dict get $data ixi]] $f0
                }
                # a resonance near 100 MHz is narrow, so the peak comes from a
                # second sweep at 400 points a decade above 1 MHz
                record $key peak_1g$suffix {
                    set best {}
                    foreach file {data.txt fine.txt} {
                        set data [wigwag::measure::read_table [file join $folder $file]]
                        set frequencies [dict get $data frequency]
                        set peak [wigwag::measure::peak $frequencies \
                            [wigwag::measure::gain_db [dict get $data ixr] [dict get $data ixi]] \
                            [lindex $frequencies 0] [lindex $frequencies end]]
                        if {$best eq "" || [lindex $peak 1] > [lindex $best 1]} {
                            set best $peak
                        }
                    }
                    set best
                }
            }
            record $key share {
                set data [table [file join $build $name $corner ac_$code]]
                wigwag::measure::conductance_share [list [lindex [dict get $data iyr] 0] [lindex [dict get $data iyi] 0]] \
                    [list [lindex [dict get $data x2r] 0] [lindex [dict get $data x2i] 0]] $g2
            }
        }
        set f0 [dict get $results [list $name $corner loop 8] f0]
        if {![string is double -strict $f0]} continue
        foreach conveyor {cccii1 cccii2} {
            set sizes [dict get [variant $name] $conveyor]
            set folder [file join $build $name $corner lone_${conveyor}_8]
            foreach port [study::output_ports $sizes] {
                if {[dict get $sizes units $port] == 0} continue
                record [list $name $corner $conveyor 8] lag_$port {lag [table $folder] $f0 $port}
            }
        }
    }
}

# Phase 3: THD at code 8, margins at slow_cold code 15, vcm windows at code 15
proc tran_control {f0 vectors} {
    global wrdata_setup
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 400}]
    set lines [list .control $wrdata_setup "save i(vsx1) i(vdc) v(cap) v(iin) $vectors"]
    lappend lines "tran $step [expr {16 * $period}] [expr {12 * $period}] $step"
    lappend lines "linearize" "wrdata data.txt i(vsx1) i(vdc) v(cap) v(iin) $vectors" .endc
    return $lines
}
set folders {}
foreach name [dict keys $capacitors] {
    set variant [variant $name]
    set candidate [dict get $variant candidate]
    set vectors [concat [study::saturation_vectors $candidate [dict get $variant cccii1] xc1] \
        [study::saturation_vectors $candidate [dict get $variant cccii2] xc2]]
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        use_pins $name $corner
        foreach {code amplitude} {8 10e-6 8 40e-6 15 10e-6} {
            if {$code == 15 && $corner ne "slow_cold"} continue
            set f [dict get $results [list $name $corner loop $code] f0]
            if {![string is double -strict $f]} continue
            set folder [file join $build $name $corner tran_${code}_[expr {round(2e6 * $amplitude)}]]
            set control [concat [list "iin 0 iin dc 0 sin(0 $amplitude $f)"] [tran_control $f [expr {$code == 15 ? $vectors : ""}]]]
            write_deck $folder [study::loop_deck "$name loop tran, $corner, code $code" $header $variant \
                [dict get $capacitors $name] $code $control]
            lappend folders $folder
        }
        set folder [file join $build $name $corner window_15]
        set control [list "iin 0 iin dc 0" .control $wrdata_setup "save $vectors" "dc vcm 0.5 1.4 0.01" "wrdata data.txt $vectors" .endc]
        write_deck $folder [study::loop_deck "$name vcm window, $corner, code 15" $header $variant \
            [dict get $capacitors $name] 15 $control]
        lappend folders $folder
    }
}
puts "phase 3: [llength $folders] decks"
run_all $folders

# Margin of every device at one sample of a table
proc margins {data variant index} {
    set result [dict create]
    set candidate [dict get $variant candidate]
    foreach instance {xc1 xc2} conveyor {cccii1 cccii2} {
        foreach {device type} [study::device_types $candidate [dict get $variant $conveyor]] {
            # the compensation capacitor is not biased as a transistor
            if {$device eq "xcc"} continue
            set model m.$instance.$device.msky130_fd_pr__[expr {$type eq "p" ? "pfet" : "nfet"}]_01v8
            set vds [lindex [dict get $data "@$model\[vds\]"] $index]
            set vdsat [lindex [dict get $data "@$model\[vdsat\]"] $index]
            dict set result $instance.$device [wigwag::measure::margin $vds $vdsat]
        }
    }
    return $result
}

foreach name [dict keys $capacitors] {
    set variant [variant $name]
    foreach corner [dict keys $corners] {
        set key [list $name $corner loop 8]
        set f0 [dict get $results $key f0]
        foreach amplitude {20 80} {
            record $key thd$amplitude {
                set data [table [file join $build $name $corner tran_8_$amplitude]]
                set wave [wigwag::measure::last_periods [dict get $data time] [dict get $data i(vsx1)] $f0 4]
                wigwag::measure::thd $wave 4
            }
        }
        record [list $name $corner loop 15] window {
            set data [table [file join $build $name $corner window_15]]
            set sweep [dict get $data v-sweep]
            set worst {}
            for {set index 0} {$index < [llength $sweep]} {incr index} {
                lappend worst [lindex [wigwag::measure::least [margins $data $variant $index]] 1]
            }
            wigwag::measure::window $sweep $worst 0.95 0.1
        }
        record [list $name $corner loop 15] quiescent_margins {
            set data [table [file join $build $name $corner window_15]]
            set index [lsearch -real -sorted -increasing -bisect [dict get $data v-sweep] 0.9549]
            margins $data $variant $index
        }
    }

    # every device at the two input peaks of the last period, slow_cold code 15
    record [list $name slow_cold loop 15] peak_margins {
        set f [dict get $results [list $name slow_cold loop 15] f0]
        set data [table [file join $build $name slow_cold tran_15_20]]
        set times [dict get $data time]
        set end [lindex $times end]
        set peaks [dict create]
        foreach quarter {0.25 0.75} {
            set target [expr {$end - (1.0 - $quarter) / $f}]
            set best 0
            set distance Inf
            set index 0
            foreach time $times {
                if {abs($time - $target) < $distance} {
                    set distance [expr {abs($time - $target)}]
                    set best $index
                }
                incr index
            }
            dict for {device value} [margins $data $variant $best] {
                if {![dict exists $peaks $device] || $value < [dict get $peaks $device]} {
                    dict set peaks $device $value
                }
            }
        }
        set peaks
    }
}

# Phase 4: recovery of node cap from either rail. A swept pin gives the
# current the loop drives into cap at every voltage, and two transients start
# with cap held at vss or vdd and then let go. No nodesets here, so the start
# is wherever the held cap puts the loop. The transients keep a 0.5 ns step
# throughout, because a coarser step before the last microsecond damps the
# ringing that the ripple figure looks for. Plain trapezoidal integration
# leaves a two-step numerical ringing of about 20 nA on i(vsx1) after the
# release, so xmu is set just below 0.5; a real 117 MHz cycle keeps about 85%
# of its amplitude that way, while gear integration removed it altogether.
set ::study::nodesets [dict create]
set recovery_time 20e-6
set ripple_window 1e-6
set folders {}
foreach name [dict keys $capacitors] {
    set variant [variant $name]
    foreach corner [dict keys $corners] {
        set header [wigwag::corners::header [dict get $corners $corner]]
        set vdd [dict get $corners $corner vdd]
        foreach code {0 8 15} {
            set folder [file join $build $name $corner recover_sweep_$code]
            set control [list "iin 0 iin dc 0" .control $wrdata_setup "dc vpin 0 $vdd 0.005" "wrdata data.txt i(vpin)" .endc]
            write_deck $folder [study::loop_deck "$name recovery sweep, $corner, code $code" $header $variant \
                pin $code $control]
            lappend folders $folder
            foreach {start level} [list low 0 high $vdd] {
                foreach {suffix options} [rz_cases $name $corner] {
                    set folder [file join $build $name $corner recover${suffix}_${start}_$code]
                    set control [list "iin 0 iin dc 0" ".ic v(cap)=$level" ".option xmu=0.495" .control $wrdata_setup \
                        "tran 0.5n $recovery_time [expr {$recovery_time - $ripple_window - 0.1e-6}] 0.5n" \
                        "wrdata data.txt v(cap) i(vsx1)" .endc]
                    write_deck $folder [study::loop_deck "$name recovery from cap at $start, $corner, code $code" $header \
                        $variant [dict get $capacitors $name] $code $control $options]
                    lappend folders $folder
                }
            }
        }
    }
}
puts "phase 4: [llength $folders] decks"
run_all $folders

foreach name [dict keys $capacitors] {
    foreach corner [dict keys $corners] {
        foreach code {0 8 15} {
            set key [list $name $corner loop $code]
            record $key operating_point {printed [file join $build $name $corner pin_$code] cap}
            record $key rest_points {
                set data [table [file join $build $name $corner recover_sweep_$code]]
                wigwag::measure::rest_points [dict get $data v-sweep] [dict get $data i(vpin)]
            }
            foreach start {low high} {
                foreach {suffix options} [rz_cases $name $corner] {
                    set folder [file join $build $name $corner recover${suffix}_${start}_$code]
                    if {$suffix eq ""} {
                        record $key recover_$start {lindex [dict get [table $folder] v(cap)] end}
                    }
                    record $key ripple${suffix}_$start {
                        set data [table $folder]
                        wigwag::measure::ripple [dict get $data time] [dict get $data i(vsx1)] $ripple_window
                    }
                }
            }
        }
    }
}

foreach name $names {
    set channel [open [file join $build $name.results] w]
    dict for {key values} $results {
        if {[lindex $key 0] eq $name} {
            puts $channel [list $key $values]
        }
    }
    if {[dict exists $capacitors $name]} {
        puts $channel [list capacitor [dict get $capacitors $name]]
    }
    close $channel
}
puts "study done"
