package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend ::auto_path [file join $here .. wigwag]
package require wigwag::measure
package require wigwag::sizes
source [file join $here .. study conveyor candidates.tcl]
source [file join $here .. study conveyor sizes.tcl]
source [file join $here .. study conveyor score.tcl]

::study::derive z-rz z {rz {ideal 700}}

# Results of one variant with every figure well inside its limit
proc clean {name} {
    set rz [llength [dict get $::study::variants $name rz]]
    set results [dict create]
    foreach corner {tt slow_cold fast_hot} {
        # conveyors at code 8
        foreach {conveyor ports} {cccii1 {zp1 zp2 zn} cccii2 {zp1 zp2}} {
            set key [list $name $corner $conveyor 8]
            dict set results $key iq_io 2.0
            dict set results $key supply 40e-6
            dict set results $key branches 3e-6
            foreach port $ports {
                dict set results $key e_$port 0.002
                dict set results $key lag_$port 1.0
            }
        }
        # g1 + g3 - g2 is zero
        dict set results [list $name $corner cccii2 8] e_zp1 0.003
        dict set results [list $name $corner cccii2 8] e_zp2 0.001
        dict set results [list $name $corner cccii2 15] supply 40e-6
        dict set results [list $name $corner cccii2 15] branches 3e-6

        # loop at every code
        foreach code {0 8 15} {
            set key [list $name $corner loop $code]
            dict set results $key thd20 0.5
            dict set results $key band {deviation 0.1 loss 0.05 peak 0.1}
            dict set results $key peak_1g {2e8 -3.0}
            dict set results $key share 0.001
            dict set results $key operating_point 0.9
            dict set results $key rest_points {0.9 stable 1.6 unstable}
            dict set results $key recover_low 0.902
            dict set results $key recover_high 0.898
            dict set results $key ripple_low 1e-9
            dict set results $key ripple_high 2e-9
            if {$rz} {
                dict set results $key peak_1g13 {2.6e8 -2.0}
                dict set results $key ripple13_low 1e-9
                dict set results $key ripple13_high 2e-9
            }
        }
    }
    dict set results [list $name slow_cold loop 15] peak_margins {xc1.xpi 0.3 xc1.xpco2 0.25 xc2.xpco1 0.28 xc2.xf 0.4}
    return $results
}

# The results with figures replaced, each a key, a name and a value; the
# name may go on into a dict figure, as {band deviation}
proc changed {results args} {
    foreach {key name value} $args {
        dict set results $key {*}$name $value
    }
    return $results
}

proc without {results key name} {
    dict unset results $key {*}$name
    return $results
}

proc score {limit results {name z}} {
    dict get [::study::scores $results $name [dict get $::study::variants $name]] $limit
}

proc verdict {limit results {name z}} {
    ::study::judge $limit [score $limit $results $name]
}

# Whether the score failed, and its verdict
proc failure {limit results {name z}} {
    set score [score $limit $results $name]
    list [string match "failed: *" $score] [::study::judge $limit $score]
}

set good [clean z]
set damped [clean z-rz]

# Clean results
test clean-meets-all {the clean results meet every limit} {
    dict map {limit score} [::study::scores $good z [dict get $::study::variants z]] {
        ::study::judge $limit $score
    }
} {thd met gain met margin met tracking met share met lag met spread met rest met peak met ripple met conveyors met branches met}

test clean-rz-meets-all {the clean results of a variant with Rz meet every limit} {
    lsort -unique [dict values [dict map {limit score} [::study::scores $damped z-rz [dict get $::study::variants z-rz]] {
        ::study::judge $limit $score
    }]]
} met

# Each limit at its bound
test thd-bound {THD of 1.501% misses, 1.499% meets} {
    list [verdict thd [changed $good {z slow_cold loop 8} thd20 1.501]] \
        [verdict thd [changed $good {z slow_cold loop 8} thd20 1.499]]
} {missed met}

test gain-bound {a deviation of 0.351 dB either way misses, 0.349 dB meets} {
    list [verdict gain [changed $good {z tt loop 8} {band deviation} 0.351]] \
        [verdict gain [changed $good {z tt loop 8} {band deviation} -0.351]] \
        [verdict gain [changed $good {z tt loop 8} {band deviation} 0.349]]
} {missed missed met}

test margin-bound {a margin of 0.0999 V misses, 0.1001 V meets} {
    list [verdict margin [changed $good {z slow_cold loop 15} {peak_margins xc1.xpco2} 0.0999]] \
        [verdict margin [changed $good {z slow_cold loop 15} {peak_margins xc1.xpco2} 0.1001]]
} {missed met}

test tracking-bound {g1 or g2 off by 1.51 points misses, g1 off by 1.49 meets} {
    list [verdict tracking [changed $good {z tt cccii1 8} e_zp2 [expr {0.002 + 0.0151}]]] \
        [verdict tracking [changed $good {z tt cccii2 8} e_zp1 [expr {0.003 + 0.0151}]]] \
        [verdict tracking [changed $good {z tt cccii1 8} e_zp2 [expr {0.002 + 0.0149}]]]
} {missed missed met}

test tracking-paths {errors of ports outside the three paths do not count} {
    verdict tracking [changed $good {z tt cccii1 8} e_zp1 0.5 {z tt cccii1 8} e_zn 0.5]
} met

test share-bound {a share of 0.501% misses, 0.499% meets} {
    list [verdict share [changed $good {z fast_hot loop 8} share 0.00501]] \
        [verdict share [changed $good {z fast_hot loop 8} share 0.00499]]
} {missed met}

test lag-bound {a lag of 2.01 deg misses, 1.99 deg meets} {
    list [verdict lag [changed $good {z tt cccii2 8} lag_zp2 2.01]] \
        [verdict lag [changed $good {z tt cccii2 8} lag_zp2 1.99]]
} {missed met}

# The mean of the three ratios stays at 2 in both cases
test spread-bound {Iq/IO 10.1% from the mean misses, 9.9% meets} {
    set past [changed $good {z tt cccii2 8} iq_io [expr {2 * 1.101}] {z fast_hot cccii2 8} iq_io [expr {2 * 0.899}]]
    set inside [changed $good {z tt cccii2 8} iq_io [expr {2 * 1.099}] {z fast_hot cccii2 8} iq_io [expr {2 * 0.901}]]
    list [verdict spread $past] [verdict spread $inside]
} {missed met}

test rest-second-stable {a second stable point at one corner and code counts 1 and misses} {
    set results [changed $good {z fast_hot loop 0} rest_points {0.9 stable 1.6 unstable 1.75 stable}]
    list [score rest $results] [verdict rest $results]
} {1 missed}

test rest-recovery {a recovery 11 mV from the operating point counts, 9 mV does not} {
    list [score rest [changed $good {z slow_cold loop 15} recover_high 0.911]] \
        [score rest [changed $good {z slow_cold loop 15} recover_low 0.889]] \
        [score rest [changed $good {z slow_cold loop 15} recover_high 0.909]]
} {1 1 0}

test peak-bound {a peak of 1.01 dB misses, 0.99 dB meets} {
    list [verdict peak [changed $good {z tt loop 15} peak_1g {3e8 1.01}]] \
        [verdict peak [changed $good {z tt loop 15} peak_1g {3e8 0.99}]]
} {missed met}

test peak-rz13 {with Rz a peak over the bound at 1.3 times Rz alone misses} {
    list [verdict peak [changed $damped {z-rz fast_hot loop 0} peak_1g13 {3e8 1.01}] z-rz] \
        [verdict peak [changed $damped {z-rz fast_hot loop 0} peak_1g13 {3e8 0.99}] z-rz]
} {missed met}

test peak-no-rz {without Rz a peak_1g13 figure is not read} {
    verdict peak [changed $good {z fast_hot loop 0} peak_1g13 {3e8 5.0}]
} met

test ripple-bound {a ripple of 10.1 nA misses, 9.9 nA meets} {
    list [verdict ripple [changed $good {z tt loop 0} ripple_high 10.1e-9]] \
        [verdict ripple [changed $good {z tt loop 0} ripple_high 9.9e-9]] \
        [verdict ripple [changed $damped {z-rz tt loop 8} ripple13_low 10.1e-9] z-rz]
} {missed met missed}

test conveyors-bound {both supplies at 86.6 uA miss, at 86.4 uA meet} {
    list [verdict conveyors [changed $good {z fast_hot cccii1 8} supply 43.3e-6 {z fast_hot cccii2 15} supply 43.3e-6]] \
        [verdict conveyors [changed $good {z fast_hot cccii1 8} supply 43.2e-6 {z fast_hot cccii2 15} supply 43.2e-6]]
} {missed met}

test branches-bound {both bias branches at 8.1 uA miss, at 7.9 uA meet} {
    list [verdict branches [changed $good {z fast_hot cccii1 8} branches 4.05e-6 {z fast_hot cccii2 15} branches 4.05e-6]] \
        [verdict branches [changed $good {z fast_hot cccii1 8} branches 3.95e-6 {z fast_hot cccii2 15} branches 3.95e-6]]
} {missed met}

# Worst of several
test worst-thd {the largest THD is found at the first and at the last corner} {
    list [score thd [changed $good {z tt loop 8} thd20 1.4]] \
        [score thd [changed $good {z fast_hot loop 8} thd20 1.4]]
} {1.4 1.4}

test worst-lag {the largest lag is found at the first and at the last corner} {
    list [score lag [changed $good {z tt cccii1 8} lag_zp1 1.8]] \
        [score lag [changed $good {z fast_hot cccii2 8} lag_zp2 1.8]]
} {1.8 1.8}

test worst-share {the largest share is found at the first and at the last corner} {
    list [score share [changed $good {z tt loop 8} share 0.004]] \
        [score share [changed $good {z fast_hot loop 8} share 0.004]]
} {0.4 0.4}

test worst-margin {the least margin is found on the first and on the last device} {
    list [score margin [changed $good {z slow_cold loop 15} {peak_margins xc1.xpi} 0.15]] \
        [score margin [changed $good {z slow_cold loop 15} {peak_margins xc2.xf} 0.15]]
} {0.15 0.15}

# Missing or garbled figures
test missing-figure {a missing figure fails its score} {
    list [failure thd [without $good {z slow_cold loop 8} thd20]] \
        [failure spread [without $good {z tt cccii1 8} iq_io]] \
        [failure tracking [without $good {z fast_hot cccii2 8} e_zp2]] \
        [failure lag [without $good {z tt cccii1 8} lag_zn]] \
        [failure margin [without $good {z slow_cold loop 15} peak_margins]] \
        [failure rest [without $good {z tt loop 0} recover_low]] \
        [failure conveyors [without $good {z fast_hot cccii2 15} supply]] \
        [failure ripple [without $damped {z-rz tt loop 15} ripple13_high] z-rz]
} {{1 missed} {1 missed} {1 missed} {1 missed} {1 missed} {1 missed} {1 missed} {1 missed}}

test garbled-number {a figure that is not a number fails its score} {
    list [failure thd [changed $good {z tt loop 8} thd20 nan]] \
        [failure share [changed $good {z tt loop 8} share "error: no data file"]] \
        [failure spread [changed $good {z slow_cold cccii2 8} iq_io nan]] \
        [failure margin [changed $good {z slow_cold loop 15} {peak_margins xc2.xpco1} nan]] \
        [failure ripple [changed $good {z fast_hot loop 15} ripple_low "error: no data file"]] \
        [failure branches [changed $good {z fast_hot cccii1 8} branches nan]] \
        [failure rest [changed $good {z tt loop 8} operating_point "error: no data file"]]
} {{1 missed} {1 missed} {1 missed} {1 missed} {1 missed} {1 missed} {1 missed}}

test garbled-band {a band without its deviation, or with a word in it, fails the gain} {
    list [failure gain [without $good {z tt loop 8} {band deviation}]] \
        [failure gain [changed $good {z tt loop 8} {band deviation} nan]] \
        [failure gain [changed $good {z tt loop 8} band "error: no data file"]]
} {{1 missed} {1 missed} {1 missed}}

test garbled-peak {a peak that is not a pair of numbers fails} {
    list [failure peak [changed $good {z tt loop 8} peak_1g 2e8]] \
        [failure peak [changed $good {z tt loop 8} peak_1g {2e8 0.5 1}]] \
        [failure peak [changed $good {z tt loop 8} peak_1g {2e8 nan}]] \
        [failure peak [changed $damped {z-rz tt loop 8} peak_1g13 "error: no data"] z-rz]
} {{1 missed} {1 missed} {1 missed} {1 missed}}

test garbled-rest {rest points of an unknown kind, odd length or an error fail} {
    list [failure rest [changed $good {z tt loop 8} rest_points {0.9 stable 1.6 saddle}]] \
        [failure rest [changed $good {z tt loop 8} rest_points {0.9 stable 1.6}]] \
        [failure rest [changed $good {z tt loop 8} rest_points "error: sweep failed"]]
} {{1 missed} {1 missed} {1 missed}}

# Judging
test judge-unknown {an unknown limit name raises an error} -body {
    ::study::judge noise 1
} -returnCodes error -match glob -result {*no limit 'noise'*}

cleanupTests
