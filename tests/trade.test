package require tcltest 2.5
namespace import ::tcltest::*
set tests [file dirname [file normalize [info script]]]
set cases [file join $tests cases trade]
source [file join $tests .. study matching trade.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Response of 1/(1 + j f/pole) at points spaced evenly in log f
proc one_pole {pole low high density} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    set count [expr {int(ceil($density * log10($high / $low)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$low * 10 ** (log10($high / $low) * $index / $count)}]
        set x [expr {$f / $pole}]
        lappend frequencies $f
        lappend reals [expr {1.0 / (1 + $x * $x)}]
        lappend imaginaries [expr {-$x / (1 + $x * $x)}]
    }
    return [list $frequencies $reals $imaginaries]
}

# A pole pair at centre with damping zeta, in the left half plane for a
# sign of 1 and in the right half plane for -1
proc pole_pair {centre zeta sign low high density} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    set count [expr {int(ceil($density * log10($high / $low)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$low * 10 ** (log10($high / $low) * $index / $count)}]
        set x [expr {$f / $centre}]
        set a [expr {1 - $x * $x}]
        set b [expr {$sign * 2 * $zeta * $x}]
        lappend frequencies $f
        lappend reals [expr {$a / ($a * $a + $b * $b)}]
        lappend imaginaries [expr {-$b / ($a * $a + $b * $b)}]
    }
    return [list $frequencies $reals $imaginaries]
}

# 45 deg lag

test speed-pole-past {a sweep that ends just past a 10 MHz pole finds it} -body {
    lassign [one_pole 1e7 1e4 1.05e7 100] f re im
    set result [::trade::speed $f $re $im {1e6}]
    list [near [dict get $result f45] 1e7 1e3] \
        [near [lindex [dict get $result lags] 1] [expr {atan(0.1) * 180 / acos(-1)}] 1e-3]
} -result {1 1}

test speed-pole-before {a sweep that ends just before the pole never reaches 45 deg} -body {
    lassign [one_pole 1e7 1e4 0.95e7 100] f re im
    ::trade::speed $f $re $im {1e6}
} -returnCodes error -result {trade: the lag never reaches 45 deg up to 9.5e+06 Hz}

test speed-sweep-short {a point without a decade of sweep below it fails} -body {
    lassign [one_pole 1e7 1e6 1e8 100] f re im
    ::trade::speed $f $re $im {2e6}
} -returnCodes error -match glob -result {*does not hold 2e+06 Hz and a decade below}

test speed-pair-stable {a damped pole pair lags 45 deg below its centre and peaks as its Q says} -body {
    lassign [pole_pair 1e8 0.1 1 1e5 1e9 2000] f re im
    set result [::trade::speed $f $re $im {2e6 2e7}]
    set zeta 0.1
    set peak [expr {-20 * log10(2 * $zeta * sqrt(1 - $zeta * $zeta))}]
    list [expr {[dict get $result f45] < 1e8 && [dict get $result f45] > 9e7}] [near [dict get $result peak] $peak 0.01]
} -result {1 1}

test speed-pair-unstable {a pole pair in the right half plane leads and is reported unstable} -body {
    lassign [pole_pair 1e8 0.1 -1 1e5 1e9 200] f re im
    ::trade::speed $f $re $im {2e6 2e7}
} -returnCodes error -match glob -result {trade: unstable, the output leads by 1?? deg past a peak of 14.0 dB}

test lags-inverted {an inverting transfer lags from 180 deg} -body {
    set lags [::trade::lags {-1 -1 0} {0 0.1 1}]
    list [near [lindex $lags 0] 0 1e-9] [near [lindex $lags 2] 90 1e-9]
} -result {1 1}

test lags-marginal {a phase step of 120 deg between two points is marginal} -body {
    ::trade::lags {1 1 -0.5} {0 0.01 -0.866}
} -returnCodes error -match glob -result {trade: marginal, *}

test lags-garbled {a garbled point fails} -body {
    ::trade::lags {1 abc} {0 0}
} -returnCodes error -match glob -result {*not a number*}

test speed-falling {frequencies that do not rise fail} -body {
    ::trade::speed {1e4 1e3} {1 1} {0 0} {}
} -returnCodes error -result {trade: frequencies must be positive and rising}

# Spread

test spread-known {1 to 5 average 3 with a sample deviation of sqrt(2.5)} -body {
    lassign [::trade::spread {1 2 3 4 5}] mean sigma
    list $mean [near $sigma [expr {sqrt(2.5) / 3}] 1e-12]
} -result {3.0 1}

test spread-negative {a negative set spreads by the same share} -body {
    lassign [::trade::spread {-0.9 -1.1}] mean sigma
    list [near $mean -1 1e-12] [near $sigma [expr {sqrt(0.02)}] 1e-12]
} -result {1 1}

test spread-one {one value has no spread} -body {
    ::trade::spread {1.0}
} -returnCodes error -result {trade: a spread needs at least two values, not 1}

test spread-garbled {a garbled value fails} -body {
    ::trade::spread {1.0 x 2.0}
} -returnCodes error -result {trade: 'x' is not a number}

test spread-zero {values that average to zero fail} -body {
    ::trade::spread {-1 1}
} -returnCodes error -match glob -result {*average to zero*}

# Least and greatest

test least-both-orders {the least is found in either order} -body {
    list [::trade::least {a 0.12 b -0.03}] [::trade::least {b -0.03 a 0.12}]
} -result {{b -0.03} {b -0.03}}

test greatest-both-orders {the greatest is found in either order} -body {
    list [::trade::greatest {a 1.5 b 2.5}] [::trade::greatest {b 2.5 a 1.5}]
} -result {{b 2.5} {b 2.5}}

test greatest-garbled {a value that is no number fails} -body {
    ::trade::greatest {a 1.5 b none}
} -returnCodes error -result {trade: b has no number ('none')}

test worst-unstable {an unstable value wins over any number, in either order} -body {
    list [::trade::worst least {a 200 b unstable}] [::trade::worst least {b unstable a 200}] \
        [::trade::worst greatest {a 2 b 3}] [::trade::worst greatest {b 3 a 2}]
} -result {{b unstable} {b unstable} {b 3} {b 3}}

test least-empty {nothing to pick from fails} -body {
    ::trade::least {}
} -returnCodes error -match glob -result {*nothing to pick*}

# Speed-accuracy-power estimate

test estimate-known {100 MHz, gm/ID 10, 5.9 mV um and 1% cost about 24.5 uA} -body {
    set current [::trade::estimate 1e8 10 5.9e-3 0.01]
    near $current 24.49e-6 0.01e-6
} -result 1

test estimate-zero {a zero sigma fails} -body {
    ::trade::estimate 1e8 10 5.9e-3 0
} -returnCodes error -result {trade: the estimate needs a positive sigma, not '0'}

test estimate-garbled {a garbled pole fails} -body {
    ::trade::estimate unstable 10 5.9e-3 0.01
} -returnCodes error -result {trade: the estimate needs a positive pole, not 'unstable'}

# Drawn area

test row-area {two devices of four fingers side by side, as tall as the taller} -body {
    near [::trade::row_area {{1.4 0.35 4} {4 0.35 4}}] [expr {(3.02 + 0.28 + 3.02) * 4.7}] 1e-9
} -result 1

test row-area-empty {an empty row fails} -body {
    ::trade::row_area {}
} -returnCodes error -result {trade: a row needs at least one device}

# ngspice values

test values-read {named values are read and the rest of the log is passed over} -body {
    ::trade::read_values [file join $cases values.txt] {k1_xmpo1 k2_xmpo1 k1_xmpi_vds}
} -result {k1_xmpo1 6.421088e-06 k1_xmpi_vds 3.071170e-01 k2_xmpo1 -6.3e-06}

test values-missing-file {a missing log fails} -body {
    ::trade::read_values [file join $cases absent.txt] {k1_xmpo1}
} -returnCodes error -match glob -result {trade: no log */absent.txt}

test values-missing-name {a value the log does not print fails} -body {
    ::trade::read_values [file join $cases values.txt] {k1_xmpo1 k3_xmpo1}
} -returnCodes error -result {trade: trade/values.txt has no value for k3_xmpo1}

test values-garbled {a value that is no number fails} -body {
    ::trade::read_values [file join $cases garbled.txt] {k1_xmpo1 k1_xmpi_vds}
} -returnCodes error -result {trade: trade/garbled.txt: k1_xmpi_vds is 'nan', not a number}

test values-twice {a value printed twice fails} -body {
    ::trade::read_values [file join $cases twice.txt] {k1_xmpo1}
} -returnCodes error -result {trade: trade/twice.txt prints k1_xmpo1 twice}

# A_VT table

test avt-read {the table gives A_VT by type and length, in V um} -body {
    set table [::trade::read_avt [file join $cases avt.tsv]]
    list [near [::trade::avt_at $table n 0.35] 4.501e-3 1e-12] [near [::trade::avt_at $table p 1.4] 5.792e-3 1e-12]
} -result {1 1}

test avt-length {a length the table does not hold fails} -body {
    ::trade::avt_at [::trade::read_avt [file join $cases avt.tsv]] p 2.8
} -returnCodes error -result {trade: no A_VT for the pfet at L = 2.8 um}

test avt-kit {the kit's constants hold at every length} -body {
    ::trade::avt_at $::trade::kit_avt p 2.8
} -result 5.856e-3

test avt-missing {a missing table fails} -body {
    ::trade::read_avt [file join $cases absent.tsv]
} -returnCodes error -match glob -result {trade: cannot read */absent.tsv}

test avt-garbled {a value that is no number fails} -body {
    ::trade::read_avt [file join $cases avt_garbled.tsv]
} -returnCodes error -result {trade: avt_garbled.tsv line 3: avt_mv_um 'abc' is not a number}

test avt-column {a table without avt_mv_um fails} -body {
    ::trade::read_avt [file join $cases avt_column.tsv]
} -returnCodes error -result {trade: avt_column.tsv has no column avt_mv_um}

test avt-type {a table without the pfet fails} -body {
    ::trade::read_avt [file join $cases avt_nokind.tsv]
} -returnCodes error -result {trade: avt_nokind.tsv has no A_VT for the pfet}

# Netlist

test netlist-read {kit devices of one subcircuit with their type, size and fingers} -body {
    set cell [::trade::netlist [file join $cases cell.spice] cccii1]
    list [dict get $cell ports] [dict keys [dict get $cell devices]] [dict get $cell devices XMPI]
} -result {{y x zp1 vdd vss bp bn vcp vcn} {XMPI XMPCI XMF} {ep gp vdd vdd p 1.4 0.35 4}}

test netlist-no-cell {a subcircuit the netlist does not hold fails} -body {
    ::trade::netlist [file join $cases cell.spice] cccii2
} -returnCodes error -result {trade: cell.spice has no subcircuit cccii2}

test netlist-fingers {a device of several fingers in one instance fails} -body {
    ::trade::netlist [file join $cases cell.spice] other
} -returnCodes error -result {trade: XMX of other has nf=2; only one finger a device is read}

test netlist-missing {a missing netlist fails} -body {
    ::trade::netlist [file join $cases absent.spice] cccii1
} -returnCodes error -match glob -result {trade: no netlist */absent.spice*}

# Room at the diode node: 100 mV of margin and 40 mV of swing

set core {c1_x_v 0.95 c1_xm3_vdsat 0.064 c1_xm4_vdsat 0.05}

test room-p {d3 of a p mirror against M3} -body {
    lassign [::trade::node_room {type p input XMPI cascode XMPCI} \
        {k1_xmpi_vds 0.3 k1_xmpci_vds 0.2} $core cccii1 1 1.71] node room
    list [near $node 1.21 1e-12] [near $room 0.056 1e-12]
} -result {1 1}

test room-p-past {d3 a millivolt below the limit leaves a millivolt less than none} -body {
    lassign [::trade::node_room {type p input XMPI cascode XMPCI} \
        {k1_xmpi_vds 0.3 k1_xmpci_vds 0.257} $core cccii1 1 1.71] node room
    near $room -0.001 1e-12
} -result 1

test room-n {d4 of an n mirror against M4} -body {
    lassign [::trade::node_room {type n input XMNI cascode XMNCI} \
        {k1_xmni_vds 0.5 k1_xmnci_vds 0.22} $core cccii1 1 1.71] node room
    list [near $node 0.72 1e-12] [near $room 0.04 1e-12]
} -result {1 1}

test room-feed {a turn's node against the cascode that feeds it} -body {
    lassign [::trade::node_room {type n input XMSI cascode XMSCI feed XMPCT} \
        {k1_xmsi_vds 0.3 k1_xmsci_vds 0.43 k1_xmpct_vds 0.5 k1_xmpct_vdsat 0.1} $core cccii1 1 1.71] node room
    list [near $node 0.73 1e-12] [near $room 0.26 1e-12]
} -result {1 1}

test room-garbled {a garbled saturation voltage fails} -body {
    ::trade::node_room {type n input XMSI cascode XMSCI feed XMPCT} \
        {k1_xmsi_vds 0.3 k1_xmsci_vds 0.43 k1_xmpct_vds 0.5 k1_xmpct_vdsat nan} $core cccii1 1 1.71
} -returnCodes error -result {measure: 'nan' is not a voltage}

cleanupTests
