package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases probe]
set script [file join $root study allpass probe.tcl]
source $script

proc case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The subcircuit of each line that is not a .subckt or .ends line
proc owners {text} {
    set cell {}
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} continue
        if {[string match .ends* $line]} {
            set cell {}
            continue
        }
        lappend result $line $cell
    }
    return $result
}

# The probe script run as from the shell: exit code, output and error output
proc probe {args} {
    global script
    set output [file join [temporaryDirectory] probe.out]
    set errors [file join [temporaryDirectory] probe.err]
    set status [catch {exec tclsh $script {*}$args > $output 2> $errors}]
    set text [lmap path [list $output $errors] {
        set channel [open $path]
        set text [string trim [read $channel]]
        close $channel
        file delete $path
        set text
    }]
    return [list $status [llength [lsearch -all -inline -not [split [lindex $text 0] \n] {}]] [lindex $text 1]]
}

# A wrdata file of both outputs, flat at base dB with a one-point peak of
# height dB at frequency, 200 points a decade from 30 MHz to 1 GHz as the
# probe deck sweeps, so a peak must sit on one of them
proc outputs {path app apn} {
    set lines [list " frequency app_re app_im apn_re apn_im"]
    for {set index 0} {$index <= 305} {incr index} {
        set frequency [expr {min(1e9, 30e6 * 10 ** ($index / 200.0))}]
        set parts {}
        foreach output [list $app $apn] sign {-1 1} {
            lassign $output base height where
            set gain [expr {abs($frequency / $where - 1) < 1e-3 ? $height : $base}]
            set magnitude [expr {10 ** ($gain / 20.0)}]
            lappend parts [expr {$sign * $magnitude * cos(0.3)}] [expr {$sign * $magnitude * sin(0.3)}]
        }
        lappend lines [format " %.10e %.10e %.10e %.10e %.10e" $frequency {*}$parts]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test lines-inside {probe lines go in just ahead of the .ends of their own subcircuit} {
    set text [::probe::capacitors [case cells.spice] \
        {{allpass xx1_d3 vss 200f} {allpass wp vcm 1u} {cccii1 d3 vss 100f}}]
    set lines [split $text \n]
    list [dict get [owners $text] "Cprobe_xx1_d3 xx1_d3 vss 200f"] [dict get [owners $text] "Cprobe_wp wp vcm 1u"] \
        [dict get [owners $text] "Cprobe_d3 d3 vss 100f"] [lindex $lines [lsearch $lines ".ends allpass"]-1] \
        [llength $lines]
} {allpass allpass cccii1 {Cprobe_wp wp vcm 1u} 16}

test sense-one-cell {a sense source moves the drain of the device in its own cell only} {
    set owners [owners [::probe::sensed [case cells.spice] cccii1 XM3 vsense_m3]]
    set moved [lsearch -all -inline [dict keys $owners] XM3*]
    list [lmap line $moved {dict get $owners $line}] [lmap line $moved {lindex $line 1}] \
        [dict get $owners "vsense_m3 d3_vsense_m3 d3 0"]
} {{cccii1 cccii2} {d3_vsense_m3 d3} cccii1}

test no-subcircuit {a cell the netlist lacks fails} -body {
    ::probe::capacitors [case cells.spice] {{core wp vcm 1u}}
} -returnCodes error -result {probe: the cells hold no subcircuit core closed by '.ends core'}

test unknown-set {a set that does not exist fails with one line before anything runs} {
    probe drawn wp no_such_set
} {1 0 {probe: no set 'no_such_set' for drawn; the sets are none, wells, wn, wp, cascodes, p_gates, diodes, all, d3_cccii1, d3_both, d3_cccii1_all, wp_1p}}

test mirror-sets {the schematic takes only its own sets} {
    lindex [probe schematic wp] 2
} {probe: no set 'wp' for schematic; the sets are mirror_p, mirror_p_d3}

test missing-run {a variant without its hf run fails with one line naming the deck} {
    probe no-such-variant none
} {1 0 {probe: no build/study/hf/no-such-variant/build/signoff/phaser.sim.ac+loop+thd+step/spec/ac/tt/run.sp; run tclsh study/allpass/hf.tcl no-such-variant first}}

test unequal-peaks {peaks of AP+ and AP- keep their own columns} {
    set path [outputs [file join [temporaryDirectory] hf_15.txt] {0.5 3.2 300e6} {0.3 1.1 94.87e6}]
    set row [::probe::row drawn none tt 15 $path]
    file delete $path
    set row
} {drawn none tt 15 3.20 300.0 1.10 94.9 0.50 0.30}

foreach {name file} {missing absent.txt garbled garbled.txt nan nan.txt} {
    test error-row-$name "a $name wrdata file gives an error row without numbers" {
        set row [::probe::row c1-8 wp fast_hot 8 [file join $cases $file]]
        list [lrange $row 0 3] [string match "error: *$file*" [lindex $row 4]] [lrange $row 5 end]
    } {{c1-8 wp fast_hot 8} 1 {- - - - -}}
}

test rerun-keeps {a rerun of one set replaces its rows and keeps every other} {
    set table [file join [temporaryDirectory] probe.tsv]
    file delete $table
    ::probe::write $table {{drawn wp tt 0 1 2 3 4 5 6} {drawn none tt 0 1 2 3 4 5 6} {c1-8 none tt 0 1 2 3 4 5 6}}
    ::probe::write $table {{drawn wp tt 0 7 8 9 10 11 12} {schematic mirror_p tt 0 - - 1 2 - 3}}
    set channel [open $table]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $table
    list [string match "# generated by tclsh study/allpass/probe.tcl *c1-8, drawn, schematic" [lindex $lines 0]] \
        [lmap line [lrange $lines 3 end] {join [lrange [split $line \t] 0 4]}]
} {1 {{c1-8 none tt 0 1} {drawn none tt 0 1} {drawn wp tt 0 7} {schematic mirror_p tt 0 -}}}

test impedance-source-inside {the AC current source goes in just ahead of .ends allpass} {
    lassign [::probe::impedance_deck [file join $cases bench.sp] [case cells.spice] wp] deck cells
    set lines [split $cells \n]
    list [dict get [owners $cells] "Iz 0 wp dc 0 ac 1"] [lindex $lines [lsearch $lines ".ends allpass"]-1]
} {allpass {Iz 0 wp dc 0 ac 1}}

test impedance-vectors {a port of the core is read at top level, any other node inside xdut} {
    lmap node {ib1 wp} {
        lassign [::probe::impedance_deck [file join $cases bench.sp] [case cells.spice] $node] deck
        lsearch -inline [split $deck \n] "let z = *"
    }
} {{let z = mag(v(ib1))} {let z = mag(v(xdut.wp))}}

test impedance-quiet-bench {the bench input loses its AC and keeps its DC} {
    lassign [::probe::impedance_deck [file join $cases bench.sp] [case cells.spice] wp] deck
    list [lsearch -all -inline [split $deck \n] {iin *}] [::probe::silent "V1 a 0 dc 0.9 AC {amp} 90 pulse(0 1 1n)\nI2 0 b ac 1"]
} {{{iin 0 iin dc 0}} {V1 a 0 dc 0.9 pulse(0 1 1n)
I2 0 b}}

test unknown-node {a node that is not a bias node fails with one line before anything runs} {
    probe --impedance drawn wp wq
} {1 0 {probe: no bias node 'wq'; the nodes are wn, wp, vcp, vcn, bp1, bp2, ib1, ib2}}

foreach {name file} {missing absent.txt garbled garbled.txt nan nan.txt short short.txt} {
    test impedance-error-row-$name "a $name wrdata file gives an impedance error row without numbers" {
        set row [::probe::row before ib2 slow_cold 15 [file join $cases $file] impedances 4]
        list [lrange $row 0 3] [string match "error: *" [lindex $row 4]] [lrange $row 5 end]
    } {{before ib2 slow_cold 15} 1 {- - -}}
}

# 1 A into R || C gives R / sqrt(1 + (2 pi f R C)^2)
test impedance-rc {ngspice on R || C gives the impedance of the formula within 1%} {
    set bench [file join $cases bench.sp]
    set runs [lmap {node resistance capacitance} {wp 100e3 0.1e-12 ib1 200e3 0.2e-12} {
        lassign [::probe::impedance_deck $bench [case rc.spice] $node] deck cells
        list $node tt [file join [temporaryDirectory] impedance $node] $deck $cells 15 impedance
    }]
    lassign [::probe::measured rc $runs impedances 4] failed rows
    file delete -force [file join [temporaryDirectory] impedance]
    set pi [expr {acos(-1)}]
    set errors [lmap row $rows {resistance capacitance} {100e3 0.1e-12 200e3 0.2e-12} {
        lmap frequency $::probe::impedance_frequencies value [lrange $row 4 end] {
            set expected [expr {$resistance / sqrt(1 + (2 * $pi * $frequency * $resistance * $capacitance) ** 2) / 1e3}]
            expr {abs($value / $expected - 1) < 0.01 ? "ok" : "$value not $expected"}
        }
    }]
    list $failed [lmap row $rows {lrange $row 0 3}] $errors
} {0 {{rc wp tt 15} {rc ib1 tt 15}} {{ok ok ok ok} {ok ok ok ok}}}

test impedance-rerun-keeps {a rerun of one variant keeps the rows of every other} {
    set table [file join [temporaryDirectory] impedance.tsv]
    file delete $table
    ::probe::impedance_write $table {{before wp tt 15 1 2 3 4} {w6-k6x1-4 ib1 tt 15 1 2 3 4}}
    ::probe::impedance_write $table {{w6-k6x1-4 wn fast_hot 15 5 6 7 8} {w6-k6x1-4 wn tt 15 5 6 7 8}}
    set channel [open $table]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $table
    list [lindex $lines 0] [lindex $lines 1] [lmap line [lrange $lines 2 end] {join [lrange [split $line \t] 0 4]}]
} [list "# generated by tclsh study/allpass/probe.tcl --impedance VARIANT \[NODE ...\], rows of before, w6-k6x1-4" \
    [join {variant node corner code z1_kohm z10_kohm z30_kohm z150_kohm} \t] \
    {{before wp tt 15 1} {w6-k6x1-4 wn tt 15 5} {w6-k6x1-4 wn fast_hot 15 5} {w6-k6x1-4 ib1 tt 15 1}}]

cleanupTests
