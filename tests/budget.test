package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases budget]
source [file join $root study matching budget.tcl]
source [file join $root tests samples.tcl]
cd $root
set scratch [file join [temporaryDirectory] budget]
file mkdir $scratch

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc unpack {case} {
    global cases
    return [unpack_samples [file join $cases $case.txt] [file join $::scratch $case]]
}

# Samples whose sample sigma (n - 1) of each figure is given: two samples
# at mean -/+ sigma/sqrt(2); f0 sigma in % of a 2 MHz mean
proc samples {name sigmas} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach index {1 2} sign {-1 1} {
        set lines {}
        dict for {figure sigma} $sigmas {
            if {$figure eq "f0_hz"} {
                lappend lines [format "f0_hz = %.6f" [expr {2e6 * (1 + $sign * $sigma / 100 / sqrt(2))}]]
            } else {
                lappend lines [format "%s = %.9f" $figure [expr {$sign * $sigma / sqrt(2)}]]
            }
        }
        write [file join $folder tt_sample_$index post.log] "[join $lines \n]\n"
    }
    return $folder
}

# A made-up operating point of the committed sizes: every device at gm/ID 20
# without body effect or output conductance, and Rx2 following Iq2^-0.9
proc made_op {} {
    global cases
    set data [::wigwag::sizes::load [file join $cases sizes.tcl]]
    set op [dict create]
    dict for {source size} [::matching::budget::devices $data] {
        dict set op "$source gm" 20e-6
        dict set op "$source id" 1e-6
        dict set op "$source gmbs" 0
        dict set op "$source gds" 0
    }
    foreach device {XM3 XM4} {
        dict set op "scaled cccii2 $device gm" [expr {20e-6 * 1.02 ** 0.9}]
        dict set op "scaled cccii2 $device id" 1.02e-6
        dict set op "scaled cccii2 $device gmbs" 0
        dict set op "scaled cccii2 $device gds" 0
    }
    return $op
}

proc op_file {op} {
    set lines {}
    dict for {key value} $op {
        lappend lines "[join $key .] = $value"
    }
    set path [file join $::scratch op.txt]
    write $path "[join $lines \n]\n"
    return $path
}

proc budget {args} {
    global root
    set status [catch {exec tclsh [file join $root study matching budget.tcl] {*}$args 2>@1} output]
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# samples

test spread-known {1, 2 and 3 have mean 2 and sigma 1 with n - 1} -body {
    ::matching::spread {1 2 3}
} -result {2.0 1.0}

test samples-known {three known samples: f0 sigma/mean 50%, every other sigma 1} -body {
    set measured [::matching::budget::measured [::matching::budget::read_samples [unpack samples_known]]]
    list [dict get $measured f0_hz sigma] [dict get $measured f0_hz count] \
        [dict get $measured app_low_db mean] [dict get $measured app_low_db sigma] \
        [dict get $measured phase_apn_deg mean] [dict get $measured phase_apn_deg sigma]
} -result {50.0 3 2.0 1.0 -2.0 1.0}

test samples-missing {a sample folder without post.log is refused} -body {
    ::matching::budget::read_samples [unpack samples_missing]
} -returnCodes error -result {tt_sample_2 has no post.log}

test samples-empty {a folder with no samples is refused} -body {
    set folder [file join $::scratch samples_empty]
    file delete -force $folder
    file mkdir $folder
    ::matching::budget::read_samples $folder
} -returnCodes error -match glob -result {*holds 0 samples (tt_sample_N), fewer than 2}

test samples-garbled {a line without '=' is refused with its number} -body {
    ::matching::budget::read_samples [unpack samples_garbled]
} -returnCodes error -result {tt_sample_2/post.log line 7: 'app_high_db 0.7' is not 'name = number'}

test samples-short {a sample without one figure is refused} -body {
    ::matching::budget::read_samples [unpack samples_short]
} -returnCodes error -result {tt_sample_2/post.log has no apn_high_db}

test samples-none-folder {a sample folder that does not exist is refused} -body {
    ::matching::budget::read_samples [file join $::scratch no_such_folder]
} -returnCodes error -match glob -result {no sample folder *}

# ratio limits and the worst figure

test ratio-inside-2 {a predicted sigma twice the measured one passes} -body {
    dict get [::matching::budget::compare {f0_hz 2.0} {f0_hz {sigma 1.0 mean 2e6}}] rows f0_hz miss
} -result 0

test ratio-past-2 {a predicted sigma 2.02 times the measured one misses} -body {
    dict get [::matching::budget::compare {f0_hz 2.02} {f0_hz {sigma 1.0 mean 2e6}}] rows f0_hz miss
} -result 1

test ratio-inside-half {a predicted sigma half the measured one passes} -body {
    dict get [::matching::budget::compare {app_low_db 0.5} {app_low_db {sigma 1.0 mean 0}}] rows app_low_db miss
} -result 0

test ratio-past-half {a predicted sigma 0.49 of the measured one misses} -body {
    dict get [::matching::budget::compare {app_low_db 0.49} {app_low_db {sigma 1.0 mean 0}}] rows app_low_db miss
} -result 1

test ratio-zero-measured {a measured sigma of zero is a miss, not a pass} -body {
    dict get [::matching::budget::compare {app_low_db 0.5} {app_low_db {sigma 0.0 mean 0}}] rows app_low_db miss
} -result 1

test worst-both-orders {the figure furthest from 1 is found in either order, low or high} -body {
    set measured {a {sigma 1.0 mean 0} b {sigma 1.0 mean 0}}
    list [dict get [::matching::budget::compare {a 1.1 b 2.5} $measured] worst] \
        [dict get [::matching::budget::compare {b 2.5 a 1.1} $measured] worst] \
        [dict get [::matching::budget::compare {a 0.3 b 2.5} $measured] worst] \
        [dict get [::matching::budget::compare {b 2.5 a 0.3} $measured] worst]
} -result {b b a a}

test contributors-both-orders {the largest source comes first in either order} -body {
    set sources {x {sigma 1.0} y {sigma 1.0}}
    list [lindex [dict get [::matching::budget::spread_of {x 1 y 2} $sources] shares] 0 0] \
        [lindex [dict get [::matching::budget::spread_of {y 2 x 1} $sources] shares] 0 0] \
        [dict get [::matching::budget::spread_of {y 2 x 1} $sources] sigma]
} -result [list y y [expr {sqrt(5.0)}]]

# avt.tsv

test avt-no-column {a table without abeta_pct_um is refused} -body {
    ::matching::read_avt [file join $cases avt_no_column.tsv]
} -returnCodes error -result {avt_no_column.tsv has no column abeta_pct_um}

test avt-garbled {a value that is not a number is refused with its line} -body {
    ::matching::read_avt [file join $cases avt_garbled.tsv]
} -returnCodes error -result {avt_garbled.tsv line 4: avt_mv_um '5.3x' is not a number}

test avt-no-length {the budget refuses a length the table has no fit for} -body {
    budget --sizes [file join $cases sizes.tcl] --avt [file join $cases avt_short.tsv] --op [op_file [made_op]]
} -result {1 {budget: avt_short.tsv: no fit for pfet at L = 0.2 um, and the budget does not extrapolate to other lengths}}

test avt-width {a width fitted alone takes its own A_VT, any other width the row's} -body {
    set rows [list [dict create device nfet l_um 0.35 avt_mv_um 4.5 abeta_pct_um 1.0 \
        widths_um 1.4,4 avt_by_width_mv_um 4.8,4.1]]
    lmap w {1.4 4 2} {format "%.4f %.2f" {*}[::matching::budget::terms $rows nfet $w 0.35]}
} -result {{0.0048 0.01} {0.0041 0.01} {0.0045 0.01}}

test op-garbled {an op line without '=' is refused} -body {
    ::matching::budget::read_op [file join $cases op_garbled.txt]
} -returnCodes error -result {op_garbled.txt line 3: 'cccii1.XM1.id 1.8e-6' is not 'name = number'}

test netlist-missing {an operating point without netlists is refused} -body {
    ::matching::budget::check_netlist [file join $::scratch no_netlist] {}
} -returnCodes error -match glob -result {no netlist *cccii1.spice; run make netlists}

test bench-circuit {the mc bench's circuit comes without its control section} -body {
    set lines [::matching::budget::bench_circuit [file join $cases tb_mc.spice] [::wigwag::sizes::load [file join $cases sizes.tcl]]]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {8 {Xdut vdd 0 vcm iin app apn ib1 ib2 allpass} {iin 0 iin dc 0 ac 1}}

test bench-other-sizes {a bench built with another IO1 is refused} -body {
    ::matching::budget::bench_circuit [file join $cases tb_mc_other.spice] [::wigwag::sizes::load [file join $cases sizes.tcl]]
} -returnCodes error -result {tb_mc_other.spice does not set io1 to 2e-6; run make benches}

test bench-missing {an operating point without the mc bench is refused} -body {
    ::matching::budget::bench_circuit [file join $::scratch no_bench tb_mc.spice] {}
} -returnCodes error -match glob -result {no bench */tb_mc.spice; run make benches}

# the budget on a made-up operating point, worked out in closed form: at gm/ID 20 and 5 mV um
# a 1.4/0.35 finger spreads by 20 x 5 mV / 0.7 um = 14.29%. CCCII1's zp1 is
# 4 fingers over 4 in each half, each half weighing 1/2, so e_apn is
# 14.29% x sqrt(2/4) x sqrt(2) / 2 = 7.14%. In Iq2 every loop device and
# input-branch error weighs 1/2 and the ib2 diode (2/0.5, 2 fingers) 1.

test budget-hand {e_apn, Iq2 and the Rx2 exponent of a made-up operating point} -body {
    set data [::wigwag::sizes::load [file join $cases sizes.tcl]]
    set rows [::matching::read_avt [file join $cases avt.tsv]]
    set prediction [::matching::budget::predict $data $rows [made_op]]
    set unit [expr {20 * 5e-3}]
    # MB5, XMS, MB6, M1, M3, XMK, M2 and M4 as {w l fingers}, then MB2
    set variance 0.0
    foreach group {{2 0.5 1} {4 0.5 2} {4 0.5 1} {1 0.5 1} {1 0.5 4} {2 0.5 2} {6.25 0.2 2} {6.25 0.2 8}} {
        lassign $group w l fingers
        set variance [expr {$variance + 0.25 * $unit ** 2 / ($w * $l * $fingers)}]
    }
    set iq2 [expr {sqrt($variance + $unit ** 2 / (2 * 0.5 * 2))}]
    list [near [dict get $prediction ratios e_apn sigma] 0.071429 1e-5] \
        [near [dict get $prediction cells cccii2 exponent] 0.9 1e-9] \
        [near [dict get $prediction ratios iq2 sigma] $iq2 1e-9] \
        [dict get $prediction cells cccii1 share]
} -result {1 1 1 0.5}

test budget-exit {the budget exits 0 on samples it matches and 1 with a miss past 2} -body {
    set data [::wigwag::sizes::load [file join $cases sizes.tcl]]
    set rows [::matching::read_avt [file join $cases avt.tsv]]
    set prediction [::matching::budget::predict $data $rows [made_op]]
    set sigmas [dict create]
    foreach figure $::matching::budget::figures {
        dict set sigmas $figure [::matching::budget::predicted_sigma $prediction $figure]
    }
    set op [op_file [made_op]]
    set avt [file join $cases avt.tsv]
    lassign [budget --sizes [file join $cases sizes.tcl] --avt $avt --op $op --samples [samples matched $sigmas]] first
    dict set sigmas app_high_db [expr {[dict get $sigmas app_high_db] / 2.1}]
    lassign [budget --sizes [file join $cases sizes.tcl] --avt $avt --op $op --samples [samples missed $sigmas]] second output
    list $first $second [regexp -line {^app_high_db .* miss$} $output] [regexp -line {^app_low_db .* miss$} $output]
} -result {0 1 1 0}

# the pairs fit

# Pair sigmas of a device with known A_VT and A_beta, exact or drawn from
# count pairs of Gaussian VT and beta errors
proc pair_points {avt abeta count} {
    set points {}
    foreach w {1.4 4} {
        foreach gm_id {4 10 18 24} {
            set sigma_vt [expr {sqrt(2) * $avt / sqrt($w * 0.35)}]
            set sigma_beta [expr {sqrt(2) * $abeta / sqrt($w * 0.35)}]
            if {$count == 0} {
                set sigma_i [expr {hypot($gm_id * $sigma_vt, $sigma_beta)}]
                set sigma_v [expr {hypot($sigma_vt, $sigma_beta / $gm_id)}]
            } else {
                set ratios {}
                set offsets {}
                for {set index 0} {$index < $count} {incr index} {
                    set vt [expr {$sigma_vt * [gauss]}]
                    set beta [expr {$sigma_beta * [gauss]}]
                    lappend ratios [expr {-$gm_id * $vt + $beta}]
                    lappend offsets [expr {$vt - $beta / $gm_id}]
                }
                set sigma_i [lindex [::matching::spread $ratios] 1]
                set sigma_v [lindex [::matching::spread $offsets] 1]
            }
            lappend points [dict create w $w l 0.35 gm_id $gm_id sigma_i $sigma_i sigma_v $sigma_v]
        }
    }
    return $points
}

proc gauss {} {
    return [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
}

test fit-exact {the fit returns A_VT and A_beta of exact pair sigmas} -body {
    set fit [::matching::fit [pair_points 5e-3 0.02 0]]
    list [near [dict get $fit avt] 5e-3 1e-9] [near [dict get $fit abeta] 0.02 1e-9] [near [dict get $fit residual] 0 1e-9]
} -result {1 1 1}

# 800 pairs a point leave each sigma within about 2.5%, so A_VT must come
# back within 5% and A_beta, which shows only at low gm/ID, within 25%
test fit-drawn {the fit recovers A_VT within 5% from drawn pairs} -body {
    expr {srand(7)}
    set fit [::matching::fit [pair_points 5e-3 0.02 800]]
    list [expr {abs([dict get $fit avt] / 5e-3 - 1) < 0.05}] [expr {abs([dict get $fit abeta] / 0.02 - 1) < 0.25}]
} -result {1 1}

test fit-no-beta {a fit of pure VT mismatch keeps A_beta at zero or near it} -body {
    expr {srand(11)}
    set fit [::matching::fit [pair_points 5e-3 0 800]]
    list [expr {abs([dict get $fit avt] / 5e-3 - 1) < 0.05}] [expr {[dict get $fit abeta] < 0.005}]
} -result {1 1}

test fit-one-point {a fit of one point is refused} -body {
    ::matching::fit [lrange [pair_points 5e-3 0 0] 0 0]
} -returnCodes error -result {a fit needs at least two points, not 1}

test fit-bad-point {a point without sigma_v is refused} -body {
    ::matching::fit [list {w 1 l 0.35 gm_id 20 sigma_i 0.1} {w 1 l 0.35 gm_id 10 sigma_i 0.05 sigma_v 0.01}]
} -returnCodes error -result {a fit point has no sigma_v}

test raw-garbled {a raw file with fewer numbers than it declares is refused} -body {
    set path [file join $::scratch short.raw]
    write $path "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\nValues:\n 0\t1.0\n"
    ::matching::read_raw $path
} -returnCodes error -result {short.raw holds 2 numbers, not 1 points of 2 vectors}

# the pairs study follows the sizes file

test pairs-follow-sizes {every drawn width and length is a point, and a new length gets its own row} -body {
    source [file join $root study matching pairs.tcl]
    set data [::wigwag::sizes::load [file join $root design sizes.tcl]]
    set keys [lsort -unique [lmap point [::matching::pairs::points $data] {lrange $point 0 2}]]
    set missing [lmap item [::matching::pairs::drawn $data] {expr {$item in $keys ? [continue] : $item}}]
    dict set data cccii2 groups pmirror {2.8 0.45 1}
    set lengths [lsort -unique [lmap point [::matching::pairs::points $data] {
        expr {[lindex $point 0] eq "pfet" ? [lindex $point 2] : [continue]}
    }]]
    list $missing [expr {"0.45" in $lengths}] [expr {{pfet 2.8 0.45} in [::matching::pairs::drawn $data]}]
} -result {{} 1 1}

# A second simulation of one ratio: a 1:4 mirror of pfet 1.4/0.35 fingers at
# 1 uA a finger, 60 mirrors in each of 4 seeds, against the budget's sigma
# from study/matching/avt.tsv. 240 mirrors leave the Monte Carlo sigma within
# about 5%; a factor of sqrt(2) in the formula would be 41% out.

proc mirror_deck {folder header count voltage nominal} {
    set model sky130_fd_pr__pfet_01v8
    set lines [list "* 1:4 mirrors" $header "vdd vdd 0 \{vdd\}"]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "ii$index g$index 0 1e-6" "xi$index g$index g$index vdd vdd $model w=1.4 l=0.35" \
            "vo$index o$index 0 $voltage"
        for {set finger 0} {$finger < 4} {incr finger} {
            lappend lines "xo${index}f$finger o$index g$index vdd vdd $model w=1.4 l=0.35"
        }
        lappend lines ".save i(vo$index) v(g$index)"
    }
    if {$nominal} {
        lappend lines ".save @m.xi0.m$model\[gm\] @m.xi0.m$model\[id\]"
    }
    lappend lines ".control" "op" "set filetype=ascii" "write out.raw" ".endc" ".end"
    write [file join $folder deck.cir] "[join $lines \n]\n"
    write [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    exec sh -c "cd '$folder' && ngspice -b deck.cir > run.log 2>&1"
    return [::matching::read_raw [file join $folder out.raw]]
}

test mirror-monte-carlo {a 1:4 mirror's sigma from the budget lies within 20% of ngspice's} -body {
    set corner [dict get [::wigwag::corners::read signoff/phaser.limits.toml] tt]
    set folder [file join $::scratch mirror]
    set table [mirror_deck $folder [::wigwag::corners::header $corner] 1 1.0 1]
    set model sky130_fd_pr__pfet_01v8
    set gm_id [expr {abs([dict get $table "@m.xi0.m$model\[gm\]"] / [dict get $table "i(@m.xi0.m$model\[id\])"])}]
    set voltage [format %.4f [dict get $table v(g0)]]
    set ratios {}
    foreach seed {1 2 3 4} {
        set table [mirror_deck $folder [::wigwag::corners::header $corner $seed] 60 $voltage 0]
        for {set index 0} {$index < 60} {incr index} {
            lappend ratios [expr {log(abs([dict get $table i(vo$index)]) / 4e-6)}]
        }
    }
    file delete -force $folder
    set simulated [lindex [::matching::spread $ratios] 1]
    set rows [::matching::read_avt study/matching/avt.tsv]
    set formula [expr {hypot([::matching::budget::group_sigma $rows pfet 1.4 0.35 1 $gm_id], \
        [::matching::budget::group_sigma $rows pfet 1.4 0.35 4 $gm_id])}]
    puts [format "mirror 1:4: gm/ID %.2f, budget %.2f%%, ngspice %.2f%% over %d mirrors" \
        $gm_id [expr {100 * $formula}] [expr {100 * $simulated}] [llength $ratios]]
    expr {abs($formula / $simulated - 1) < 0.2}
} -result 1

file delete -force $scratch
cleanupTests
