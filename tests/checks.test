package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] wigwag]
package require wigwag::measure

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# One deck in a fresh folder under the temporary directory; a missing ngspice
# or a failed run is an error, so the test fails rather than skips
proc simulate {name circuit control} {
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    set setup {{set wr_singlescale} {set wr_vecnames} {option numdgt=10}}
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join [concat [list "* $name"] $circuit .control $setup $control .endc .end] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    if {[catch {exec sh -c {cd "$1" && ngspice -b deck.cir > run.log 2>&1} sh $folder}]} {
        set log {}
        catch {
            set channel [open [file join $folder run.log]]
            set log [string trim [read $channel]]
            close $channel
        }
        set lines [split $log \n]
        set reason [lsearch -inline -nocase -regexp $lines {error|not found}]
        if {$reason eq ""} {
            set reason [lindex $lines end]
        }
        error "ngspice failed in $folder: [string trim $reason]"
    }
    return $folder
}

proc table {folder {file data.txt}} {
    return [wigwag::measure::read_table [file join $folder $file]]
}

proc gains {data {name ix}} {
    return [wigwag::measure::gain_db [dict get $data ${name}r] [dict get $data ${name}i]]
}

# The 90 degree crossing of ix1, as the study finds f0
proc crossing {data} {
    set phases [wigwag::measure::unwrap [dict get $data ixr] [dict get $data ixi]]
    if {[lindex $phases 0] < 0} {
        set phases [lmap phase $phases {expr {$phase + 360}}]
    }
    return [wigwag::measure::crossing [dict get $data frequency] $phases 90]
}

# Allpass loop values
set pi [expr {acos(-1)}]
set g1 0.25
set g2 0.5
set g3 4.0
set rx2 6.7e3
set f0 2e6
set farads [expr {$g2 / (2 * $pi * $f0 * $rx2)}]
set delay [expr {1 / (2 * $pi * 80e6)}]

# The loop in ideal elements. CCCII2's X stage draws ix2 = -v(cap)/Rx2 from
# x2, held at ground by vsx2, and its z+ outputs are F elements copying ix2;
# CCCII1's z+ copies ix1, which vsx1 senses on its way into Rx1. With lag the
# g3 copy is driven from v(cap) through an RC of that time constant instead.
proc loop {gy {lag 0} {rz 0}} {
    global g1 g2 g3 rx2 farads
    set lines [list "gx2 x2 0 cap 0 [expr {-1 / $rx2}]" "vsx2 0 x2 0" "f2 cap 0 vsx2 $g2"]
    if {$lag > 0} {
        lappend lines "elag copy 0 cap 0 1" "rlag copy lag 1e3" "clag lag 0 [expr {$lag / 1e3}]" \
            "g3 0 iin lag 0 [expr {$g3 / $rx2}]"
    } else {
        lappend lines "f3 iin 0 vsx2 $g3"
    }
    lappend lines "vsx1 iin x1 0" "rx1 x1 0 100" "f1 cap 0 vsx1 $g1"
    lappend lines "vsy2 cap capy 0" "rgy capy 0 [expr {1 / $gy}]"
    if {$rz > 0} {
        lappend lines "rz cap plate $rz" "c1 plate 0 $farads"
    } else {
        lappend lines "c1 cap 0 $farads"
    }
    lappend lines "iin 0 iin dc 0 ac 1"
    return $lines
}

set loop_control {
    {ac dec 40 1e3 1e9}
    {let ixr = real(i(vsx1))}
    {let ixi = imag(i(vsx1))}
    {let iyr = real(i(vsy2))}
    {let iyi = imag(i(vsy2))}
    {let x2r = real(i(vsx2))}
    {let x2i = imag(i(vsx2))}
    {wrdata data.txt ixr ixi iyr iyi x2r x2i}
}

# ix1/iin of the loop with Gy and without Rx1, which carries ix1 but feeds
# nothing back. From (sC + Gy) v = -g1 ix1 - g2 ix2, ix2 = -v/Rx2 and
# ix1 = iin - g3 ix2, with g1 g3 = 2 g2 and tau = Rx2 C/g2 = 1/(2 pi f0):
# H = (s tau - (1 - d))/(s tau + (1 + d)), d = Gy Rx2/g2.
proc loop_db {gy f} {
    global g2 rx2 f0
    set d [expr {$gy * $rx2 / $g2}]
    set y [expr {$f / $f0}]
    return [expr {10 * log10(($y * $y + (1 - $d) ** 2) / ($y * $y + (1 + $d) ** 2))}]
}

test failed-run {a deck ngspice refuses is an error, not an empty table} -body {
    simulate failed-run {"r1 a 0 {undefined_value}" "v1 a 0 1"} {op}
} -returnCodes error -match glob -result {ngspice failed in *}

# Q = 3 at 100 MHz peaks at 9.665 dB at 97.18 MHz. The 40 a decade sweep
# lands half a step from the peak and reads 9.552 dB.
test resonance-peak {a second-order low-pass peaks where Q and f0 put it, on a fine sweep} {
    set q 3.0
    set resonance 100e6
    set capacitor 10e-12
    set inductor [expr {1 / ((2 * $pi * $resonance) ** 2 * $capacitor)}]
    set resistor [expr {sqrt($inductor / $capacitor) / $q}]
    set folder [simulate resonance-peak \
        [list "v1 in 0 dc 0 ac 1" "r1 in mid $resistor" "l1 mid out $inductor" "c1 out 0 $capacitor"] {
            {ac dec 400 1e6 1e9} {let hr = real(v(out))} {let hi = imag(v(out))} {wrdata data.txt hr hi}
            {ac dec 40 1e6 1e9} {let hr = real(v(out))} {let hi = imag(v(out))} {wrdata coarse.txt hr hi}
        }]
    set top [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q * $q)))}]
    set where [expr {$resonance * sqrt(1 - 1 / (2 * $q * $q))}]
    set result {}
    foreach file {data.txt coarse.txt} {
        set data [table $folder $file]
        set frequencies [dict get $data frequency]
        lappend result [wigwag::measure::peak $frequencies [gains $data h] [lindex $frequencies 0] [lindex $frequencies end]]
    }
    lassign $result fine coarse
    list [near [lindex $fine 1] $top 0.05] [near [lindex $fine 0] $where [expr {0.02 * $where}]] \
        [expr {[lindex $coarse 1] < [lindex $fine 1]}]
} {1 1 1}

# Gy Rx2/g2 is 0.0134 at 1 uS and 0.0402 at 3 uS
test loop-share {the share at the first frequency is Gy Rx2/g2, positive, and not the swapped ratio} {
    set result {}
    foreach gy {1e-6 3e-6} {
        set data [table [simulate loop-share-[expr {round($gy * 1e6)}]u [loop $gy] $loop_control]]
        set iy [list [lindex [dict get $data iyr] 0] [lindex [dict get $data iyi] 0]]
        set ix [list [lindex [dict get $data x2r] 0] [lindex [dict get $data x2i] 0]]
        set share [wigwag::measure::conductance_share $iy $ix $g2]
        set hand [expr {$gy * $rx2 / $g2}]
        lappend result [near $share $hand [expr {0.01 * $hand}]] [expr {$share > 0}] \
            [near [wigwag::measure::conductance_share $ix $iy $g2] $hand [expr {0.01 * $hand}]]
    }
    set result
} {1 1 0 1 1 0}

# The band sits on the measured 90 degree crossing, which lies at
# f0 sqrt(1 - d^2); the hand loss is taken at a tenth of that crossing, and
# the hand peak at ten times it, where the rising gain ends the upper stretch.
# At 1 uS the loss is 0.2305 dB and the peak -0.0023 dB; at 3 uS 0.6918 dB and
# -0.0069 dB.
test loop-loss {a conductance at node cap gives the hand loss below f0 and no peak above} {
    set result {}
    foreach gy {1e-6 3e-6} {
        set data [table [simulate loop-loss-[expr {round($gy * 1e6)}]u [loop $gy] $loop_control]]
        set centre [crossing $data]
        set d [expr {$gy * $rx2 / $g2}]
        set band [wigwag::measure::band_split [dict get $data frequency] [gains $data] $centre]
        lappend result [near $centre [expr {$f0 * sqrt(1 - $d * $d)}] [expr {1e-3 * $f0}]] \
            [near [dict get $band loss] [expr {-[loop_db $gy [expr {$centre / 10}]]}] 0.01] \
            [near [dict get $band peak] [loop_db $gy [expr {$centre * 10}]] 0.001]
        if {$gy == 1e-6} {
            lappend result [expr {abs([dict get $band peak]) < 0.01}]
        }
    }
    set result
} {1 1 1 1 1 1 1}

# An 80 MHz lag in the g3 copy, at Gy of 1 uS, lifts the peak above f0 to
# about 0.43 dB. Rz C equal to the lag cancels it exactly at Gy = 0, which
# leaves the -0.0023 dB of the conductance alone.
test loop-lag-rz {a lag in the g3 path peaks above f0, and Rz C equal to it removes the peak} {
    set result {}
    foreach {name rz} [list lag 0 lag-rz [expr {$delay / $farads}]] {
        set data [table [simulate loop-$name [loop 1e-6 $delay $rz] $loop_control]]
        lappend result [dict get [wigwag::measure::band_split [dict get $data frequency] [gains $data] [crossing $data]] peak]
    }
    lassign $result lagged corrected
    list [expr {$lagged > 0}] [expr {abs($corrected) < $lagged / 3}]
} {1 1}

# DC, sine and decay
set ripple_circuit {
    {isine 0 n dc 0 sin(1u 5n 117meg)}
    {idecay 0 n exp(2u 0 0 1u 1 1u)}
    {vsense n 0 0}
}
set ripple_control {{tran 0.5n 20u 0 0.5n} {wrdata data.txt i(vsense)}}

test ripple-tail {once the decay has gone, the last microsecond reads twice the sine amplitude} {
    set data [table [simulate ripple-tail $ripple_circuit $ripple_control]]
    near [wigwag::measure::ripple [dict get $data time] [dict get $data i(vsense)] 1e-6] 10e-9 0.3e-9
} 1

# From 0.5 us the decay falls by 2 uA (exp(-0.5) - exp(-20)), 1.213 uA, and
# the sine adds up to 10 nA on top
test ripple-early {a window reaching back into the decay reads the decay and the sine} {
    set data [table [simulate ripple-early $ripple_circuit $ripple_control]]
    set swing [wigwag::measure::ripple [dict get $data time] [dict get $data i(vsense)] 19.5e-6]
    set decay [expr {2e-6 * (exp(-0.5) - exp(-20))}]
    list [expr {$swing > 10e-9}] [expr {$swing >= 0.999 * $decay && $swing <= $decay + 10.1e-9}]
} {1 1}

cleanupTests
