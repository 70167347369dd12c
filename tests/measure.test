package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] wigwag]
package require wigwag::measure

# Sampled waveform: fundamental 1, harmonics given as {order amplitude ...}
proc wave {periods size harmonics} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $size} {incr index} {
        set angle [expr {2 * $pi * $periods * $index / double($size)}]
        set value [expr {0.5 + sin($angle)}]
        foreach {order amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin($order * $angle + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

test thd-clean {a pure sine has no distortion} {
    near [wigwag::measure::thd [wave 4 1600 {}] 4] 0 1e-6
} 1

test thd-known {2% second and 1% third harmonic give sqrt(5)%} {
    near [wigwag::measure::thd [wave 4 1600 {2 0.02 3 0.01}] 4] [expr {sqrt(5)}] 1e-6
} 1

test thd-order {the harmonics are summed, not the largest taken, in either order} {
    list [near [wigwag::measure::thd [wave 4 1600 {2 0.01 3 0.02}] 4] [expr {sqrt(5)}] 1e-6] \
        [near [wigwag::measure::thd [wave 4 1600 {3 0.02 2 0.01}] 4] [expr {sqrt(5)}] 1e-6]
} {1 1}

test thd-too-few {too few samples fail} -body {
    wigwag::measure::thd [wave 4 100 {}] 4
} -returnCodes error -match glob -result {*too few*}

test thd-no-fundamental {a flat line has no fundamental and fails} -body {
    wigwag::measure::thd [lrepeat 1600 0.3] 4
} -returnCodes error -match glob -result {*no fundamental*}

test periods-short {a run shorter than the periods asked for fails} -body {
    set times {}
    for {set index 0} {$index <= 100} {incr index} {lappend times [expr {$index * 1e-9}]}
    wigwag::measure::last_periods $times [lrepeat 101 0] 1e7 2
} -returnCodes error -match glob -result {*shorter*}

test periods-tail {the tail holds exactly the periods asked for} {
    set times {}
    for {set index 0} {$index <= 400} {incr index} {lappend times [expr {$index * 1e-9}]}
    llength [wigwag::measure::last_periods $times [lrepeat 401 0] 1e7 2]
} 200

test crossing-falling {a falling phase crosses 90 degrees where it should} {
    set frequencies {1e5 1e6 1e7}
    set phases {170 100 20}
    near [wigwag::measure::crossing $frequencies $phases 90] [expr {exp(log(1e6) + 10.0 / 80 * log(10))}] 1
} 1

test crossing-rising {a rising curve is found too} {
    near [wigwag::measure::crossing {1e5 1e6 1e7} {10 80 170} 90] [expr {exp(log(1e6) + 10.0 / 90 * log(10))}] 1
} 1

test crossing-none {a curve that never reaches the target fails} -body {
    wigwag::measure::crossing {1e5 1e6} {170 100} 90
} -returnCodes error -match glob -result {*never crosses*}

test unwrap-jump {a jump through 180 degrees is unwrapped} {
    lmap value [wigwag::measure::unwrap {-1 -1} {0.01 -0.01}] {expr {round($value)}}
} {179 181}

test margin-limit {a device just past 100 mV above saturation, and one just short} {
    list [expr {[wigwag::measure::margin 0.3001 0.2] >= 0.1}] [expr {[wigwag::measure::margin 0.2999 -0.2] >= 0.1}]
} {1 0}

test margin-garbled {a missing voltage fails} -body {
    wigwag::measure::margin {} 0.1
} -returnCodes error -match glob -result {*not a voltage*}

test least-orders {the least is found in either order} {
    list [wigwag::measure::least {a 0.3 b 0.1}] [wigwag::measure::least {b 0.1 a 0.3}]
} {{b 0.1} {b 0.1}}

test least-garbled {a value that is no number fails} -body {
    wigwag::measure::least {a 0.3 b nan?}
} -returnCodes error -match glob -result {*no number*}

test least-empty {nothing to pick fails} -body {
    wigwag::measure::least {}
} -returnCodes error -match glob -result {*nothing*}

test options-given {given options replace their defaults, the others stay} {
    wigwag::measure::options {--jobs 2} {--seeds 40 --jobs 3} usage
} {--seeds 40 --jobs 2}

test options-unknown {an unknown option fails with the usage line} -body {
    wigwag::measure::options {--job 2} {--seeds 40 --jobs 3} {usage: x [--jobs N]}
} -returnCodes error -result {usage: x [--jobs N]}

test options-odd {an option without its value fails with the usage line} -body {
    wigwag::measure::options {--seeds 4 --jobs} {--seeds 40 --jobs 3} {usage: x}
} -returnCodes error -result {usage: x}

test greatest-order {the greatest is found in either order, negative values too, ties keep the first} {
    list [wigwag::measure::greatest {tt 0.4 slow_cold 1.2 fast_hot 0.9}] [wigwag::measure::greatest {tt 1.2 slow_cold 0.4 fast_hot 0.9}] \
        [wigwag::measure::greatest {tt -0.5 slow_cold -0.2}] [wigwag::measure::greatest {a 0.7 b 0.7}]
} {{slow_cold 1.2} {tt 1.2} {slow_cold -0.2} {a 0.7}}

test greatest-garbled {a value that is no number fails, named by the caller} -body {
    wigwag::measure::greatest {tt 0.4 slow_cold nan} hf
} -returnCodes error -result {hf: slow_cold has no number ('nan')}

test greatest-empty {nothing to pick fails} -body {
    wigwag::measure::greatest {} hf
} -returnCodes error -result {hf: nothing to pick the greatest from}

test largest-order {the largest in size keeps its sign, in either order; keys may repeat} {
    list [wigwag::measure::largest {{app 3} 0.4 {apn 15} -0.9 {app 15} 0.8}] \
        [wigwag::measure::largest {{app 15} 0.8 {apn 15} -0.9 {app 3} 0.4}] [wigwag::measure::largest {a -0.7 b 0.7}]
} {{{apn 15} -0.9} {{apn 15} -0.9} {a -0.7}}

test largest-odd {an odd list fails} -body {
    wigwag::measure::largest {a 0.1 b} ac
} -returnCodes error -result {ac: nothing to pick the largest from}

test window-both-sides {the window grows to both sides of the centre} {
    wigwag::measure::window {0.8 0.9 1.0 1.1 1.2} {0.05 0.12 0.2 0.11 0.02} 1.0 0.1
} {0.9 1.1}

test window-centre-fails {a failing centre gives no window} {
    wigwag::measure::window {0.8 0.9 1.0} {0.2 0.2 0.09} 1.0 0.1
} {}

test window-uneven {unequal lists fail} -body {
    wigwag::measure::window {0.8 0.9} {0.2} 0.9 0.1
} -returnCodes error -match glob -result {*equal*}

test at-outside {a value outside the sweep fails} -body {
    wigwag::measure::at {1 10} {0 1} 20
} -returnCodes error -match glob -result {*outside*}

test table-read {columns come back by name} {
    set path [makeFile " frequency  a  b\n 1e3 1 2\n 1e4 3 4\n" table.txt]
    dict get [wigwag::measure::read_table $path] b
} {2 4}

test table-missing {a missing file fails} -body {
    wigwag::measure::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no data file*}

test table-garbled {a word where a number belongs fails} -body {
    wigwag::measure::read_table [makeFile " f a\n 1e3 nan-ish\n" garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a row with a missing value fails} -body {
    wigwag::measure::read_table [makeFile " f a b\n 1e3 1\n" short.txt]
} -returnCodes error -match glob -result {*2 values for 3 columns*}

test table-empty {a header alone fails} -body {
    wigwag::measure::read_table [makeFile " f a\n" empty.txt]
} -returnCodes error -match glob -result {*no data*}


test rest-points-latch {a latch, a saddle and the wanted point are told apart} {
    set points [wigwag::measure::rest_points {0.5 0.6 0.7 0.8 0.9 1.0} {6e-6 -4e-6 -7e-6 3e-6 2e-6 -1e-6}]
    list [llength $points] [lindex $points 1] [lindex $points 3] [lindex $points 5] \
        [near [lindex $points 0] 0.56 1e-9] [near [lindex $points 2] 0.77 1e-9] [near [lindex $points 4] [expr {0.9 + 0.1 * 2 / 3.0}] 1e-9]
} {6 stable unstable stable 1 1 1}

test rest-points-one {a single falling crossing is the only rest point} {
    set points [wigwag::measure::rest_points {0 1 2} {1e-6 1e-6 -1e-6}]
    list [lindex $points 1] [near [lindex $points 0] 1.5 1e-9]
} {stable 1}

test rest-points-rising {a rising crossing is unstable} {
    lindex [wigwag::measure::rest_points {0 1 2} {-1e-6 -1e-6 3e-6}] 1
} unstable

test rest-points-exact-zero {a sample exactly at zero is one point, not two} {
    wigwag::measure::rest_points {0 1 2 3} {2e-6 0 0 -2e-6}
} {1 stable}

test rest-points-touch {a current that touches zero without crossing gives none} {
    wigwag::measure::rest_points {0 1 2} {-1e-6 0 -1e-6}
} {}

test rest-points-none {a current of one sign gives no rest point} {
    wigwag::measure::rest_points {0 1 2} {-1e-6 -2e-6 -3e-6}
} {}

test rest-points-uneven {unequal lists fail} -body {
    wigwag::measure::rest_points {0 1 2} {1 -1}
} -returnCodes error -match glob -result {*equal lists*}

test rest-points-garbled {a current that is not a number fails} -body {
    wigwag::measure::rest_points {0 1 2} {1e-6 nan -1e-6}
} -returnCodes error -match glob -result {*not a number*}

test rest-points-falling-voltage {voltages out of order fail} -body {
    wigwag::measure::rest_points {0 2 1} {1e-6 0.5e-6 -1e-6}
} -returnCodes error -match glob -result {*rising voltages*}

test gain-db-known {magnitudes 5, 1 and 0.1 give their dB values} {
    lmap value [wigwag::measure::gain_db {3 0 0.06} {4 -1 0.08}] {format %.6f $value}
} [list [format %.6f [expr {20 * log10(5)}]] 0.000000 -20.000000]

test gain-db-uneven {unequal lists fail} -body {
    wigwag::measure::gain_db {1 2} {0}
} -returnCodes error -match glob -result {*equal*}

test gain-db-empty {empty lists fail} -body {
    wigwag::measure::gain_db {} {}
} -returnCodes error -match glob -result {*non-empty*}

test gain-db-garbled {a word where a number belongs fails} -body {
    wigwag::measure::gain_db {1 volts} {0 0}
} -returnCodes error -match glob -result {*not a number*}

test gain-db-zero {a zero magnitude has no dB value and fails} -body {
    wigwag::measure::gain_db {1 0} {0 0}
} -returnCodes error -match glob -result {*zero magnitude*}

# Ten points a decade from 10 kHz to 100 MHz
proc decades {} {
    set frequencies {}
    for {set step 0} {$step <= 40} {incr step} {
        lappend frequencies [expr {1e4 * pow(10, $step / 10.0)}]
    }
    return $frequencies
}

proc split_rounded {frequencies values f0} {
    dict map {key value} [wigwag::measure::band_split $frequencies $values $f0] {format %.3f $value}
}

test band-limit {a bump of 0.351 dB reads past 0.35 dB, one of 0.349 dB does not} {
    lmap top {0.351 0.349} {
        set values [lmap f [decades] {expr {$top / (1 + pow(log10($f / 1e6), 2))}}]
        expr {[dict get [wigwag::measure::band_split [decades] $values 1e6] deviation] > 0.35}
    }
} {1 0}

test band-loss-first {a loss below f0 and a smaller peak above, each taken from its own side} {
    split_rounded {1e4 1e5 2e5 5e5 1e6 2e6 5e6 1e7 1e8} {0 0 0.3 -0.4 0 0.2 -0.1 0 0} 1e6
} {deviation -0.400 loss 0.400 peak 0.200}

test band-peak-first {a peak above f0 and a smaller loss below, each taken from its own side} {
    split_rounded {1e4 1e5 2e5 5e5 1e6 2e6 5e6 1e7 1e8} {0 0 0.1 -0.2 0 0.4 -0.3 0 0} 1e6
} {deviation 0.400 loss 0.200 peak 0.400}

test band-edges {band edges between samples count at their interpolated values} {
    split_rounded {1e4 1e6 1e8} {-2 0 1} 1e6
} {deviation -1.000 loss 1.000 peak 0.500}

test band-outside {a band reaching past the sweep fails} -body {
    wigwag::measure::band_split {1e4 1e6 1e8} {0 0 0} 2e7
} -returnCodes error -match glob -result {*not wholly inside*}

test band-uneven {unequal lists fail} -body {
    wigwag::measure::band_split {1e4 1e6 1e8} {0 0} 1e6
} -returnCodes error -match glob -result {*equal lists*}

test band-empty {empty lists fail} -body {
    wigwag::measure::band_split {} {} 1e6
} -returnCodes error -match glob -result {*at least two*}

test band-falling {frequencies out of order fail} -body {
    wigwag::measure::band_split {1e4 1e8 1e6} {0 0 0} 1e6
} -returnCodes error -match glob -result {*rising*}

test band-garbled {a word where a gain belongs fails} -body {
    wigwag::measure::band_split {1e4 1e6 1e8} {0 nan 0} 1e6
} -returnCodes error -match glob -result {*not a number*}

test band-centre {a centre that is no positive frequency fails} -body {
    wigwag::measure::band_split {1e4 1e6 1e8} {0 0 0} -1e6
} -returnCodes error -match glob -result {*not a positive frequency*}

test peak-orders {the greater peak is found first or last} {
    list [wigwag::measure::peak {1 2 3 4} {0.9 0.2 0.5 0.1} 1 4] [wigwag::measure::peak {1 2 3 4} {0.1 0.5 0.2 0.9} 1 4]
} {{1 0.9} {4 0.9}}

test peak-range {samples outside the range are left out, and ties keep the first} {
    wigwag::measure::peak {1 2 3 4 5} {9 0.4 0.4 0.1 9} 2 4
} {2 0.4}

test peak-limit {a peak just past +1 dB reads above it, one just short does not} {
    lmap top {1.001 0.999} {expr {[lindex [wigwag::measure::peak {1e6 2e6 3e6} [list 0.5 $top 0.2] 1e6 3e6] 1] > 1}}
} {1 0}

test peak-uneven {unequal lists fail} -body {
    wigwag::measure::peak {1 2 3} {0 1} 1 3
} -returnCodes error -match glob -result {*3 points for 2 values*}

test peak-empty {no sample in the range fails} -body {
    wigwag::measure::peak {} {} 1 3
} -returnCodes error -match glob -result {*no sample*}

test peak-reversed {a range with low above high fails} -body {
    wigwag::measure::peak {1 2 3} {0 1 0} 3 1
} -returnCodes error -match glob -result {*is empty*}

test peak-garbled {a word where a value belongs fails} -body {
    wigwag::measure::peak {1 2 3} {0 high 0} 1 3
} -returnCodes error -match glob -result {*not a number*}

test ripple-limit {10.1 nV peak-to-peak reads past 10 nV, 9.9 nV does not} {
    lmap swing {10.1e-9 9.9e-9} {
        set values [list 0.9 [expr {0.9 + $swing}] 0.9 [expr {0.9 + $swing / 2}]]
        expr {[wigwag::measure::ripple {0 1e-9 2e-9 3e-9} $values 3e-9] > 10e-9}
    }
} {1 0}

test ripple-window {an early swing before the window is left out} {
    near [wigwag::measure::ripple {0 1 2 3 4 5} {0 1 0.50 0.52 0.49 0.51} 3] 0.03 1e-12
} 1

test ripple-orders {the swing is the same with the maximum first or last} {
    list [near [wigwag::measure::ripple {0 1 2 3} {0.2 0.5 0.1 0.3} 3] 0.4 1e-12] \
        [near [wigwag::measure::ripple {0 1 2 3} {0.2 0.1 0.5 0.3} 3] 0.4 1e-12]
} {1 1}

test ripple-uneven {unequal lists fail} -body {
    wigwag::measure::ripple {0 1 2} {0 1} 1
} -returnCodes error -match glob -result {*equal lists*}

test ripple-empty {empty lists fail} -body {
    wigwag::measure::ripple {} {} 1
} -returnCodes error -match glob -result {*at least two*}

test ripple-garbled {a word where a value belongs fails} -body {
    wigwag::measure::ripple {0 1 2} {0 volts 0} 1
} -returnCodes error -match glob -result {*not a number*}

test ripple-no-window {a window that is not positive fails} -body {
    wigwag::measure::ripple {0 1 2} {0 1 0} 0
} -returnCodes error -match glob -result {*not a positive window*}

test ripple-long-window {a window longer than the run fails} -body {
    wigwag::measure::ripple {0 1 2} {0 1 0} 3
} -returnCodes error -match glob -result {*shorter than the window*}

test ripple-sparse {a window holding one sample fails} -body {
    wigwag::measure::ripple {0 1 2 10} {0 1 0 1} 1
} -returnCodes error -match glob -result {*fewer than two*}

test ripple-falling {times out of order fail} -body {
    wigwag::measure::ripple {0 2 1} {0 1 0} 1
} -returnCodes error -match glob -result {*rising times*}

# iy for a wanted ratio iy/ix = -share + j*0.002, with ix = 0.6 + j0.8
proc current_for {share} {
    set re [expr {-$share}]
    list [expr {0.6 * $re - 0.8 * 0.002}] [expr {0.6 * 0.002 + 0.8 * $re}]
}

test share-limit {a share of 0.00501 reads past 0.005, one of 0.00499 does not} {
    lmap share {0.00501 0.00499} {
        expr {[wigwag::measure::conductance_share [current_for $share] {0.6 0.8} 1] > 0.005}
    }
} {1 0}

test share-sign {a negative conductance gives a negative share} {
    near [wigwag::measure::conductance_share [current_for -0.003] {0.6 0.8} 1] -0.003 1e-12
} 1

test share-gain {the share is taken over the mirror gain} {
    near [wigwag::measure::conductance_share [current_for 0.0045] {0.6 0.8} 0.9] 0.005 1e-12
} 1

test share-malformed {a current with one part fails} -body {
    wigwag::measure::conductance_share {-0.004} {1 0} 1
} -returnCodes error -match glob -result {*not a {re im} pair*}

test share-empty {a missing current fails} -body {
    wigwag::measure::conductance_share {} {1 0} 1
} -returnCodes error -match glob -result {*not a {re im} pair*}

test share-garbled {a word where a part belongs fails} -body {
    wigwag::measure::conductance_share {-0.004 0} {one 0} 1
} -returnCodes error -match glob -result {*not a number*}

test share-zero-ix {an ix of zero fails} -body {
    wigwag::measure::conductance_share {-0.004 0} {0 0} 1
} -returnCodes error -match glob -result {*ix of zero*}

test share-no-gain {a gain that is not positive fails} -body {
    wigwag::measure::conductance_share {-0.004 0} {1 0} 0
} -returnCodes error -match glob -result {*not a positive gain*}

test read-columns {a file with every named column reads; one without fails naming caller, file and column} -body {
    set path [makeFile " time app\n 0 1\n 1 2" columns.txt]
    list [dict get [::wigwag::measure::read_columns probe $path {time app}] app] \
        [catch {::wigwag::measure::read_columns probe $path {time apn}} message] $message
} -result {{1 2} 1 {probe: columns.txt has no column apn}}

cleanupTests
