# Ideal probes on copies of the allpass core: tclsh study/allpass/probe.tcl VARIANT [SET ...]
# or tclsh study/allpass/probe.tcl --impedance VARIANT [NODE ...]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::hf
package require wigwag::decks

namespace eval ::probe {
    variable corners {tt slow_cold fast_hot}
    variable codes {0 8 15}
    variable spec {build signoff phaser.sim.ac+loop+thd+step spec ac}
    # bias nodes of the core and the rail or vcm each one follows
    variable grounds {wn vcm wp vcm vcp vdd vcn vss bp1 vdd bp2 vdd ib1 vss ib2 vss}
    variable sets [dict create]
    variable mirror_sets [dict create]
    # the schematic probe runs on the netlists and deck of the core before
    # the repair of the response up to 1 GHz
    variable mirror_deck before
    variable mirror_codes {0 15}
    # node impedance
    variable impedance_code 15
    variable impedance_frequencies {1e6 10e6 30e6 150e6}
}

# Each capacitor is {cell node other farads}
proc ::probe::define {kind name text capacitors} {
    variable $kind
    dict set $kind $name [dict create text $text capacitors $capacitors]
}

# An ideal AC ground of 1 uF on each node, or on every bias node when none
# is named
proc ::probe::grounded {{nodes {}}} {
    variable grounds
    if {[llength $nodes] == 0} {
        set nodes [dict keys $grounds]
    }
    return [lmap node $nodes {list allpass $node [dict get $grounds $node] 1u}]
}

namespace eval ::probe {
    define sets none "the core as extracted" {}
    define sets wells "wn and wp held to vcm" [grounded {wn wp}]
    define sets wn "wn held to vcm" [grounded wn]
    define sets wp "wp held to vcm" [grounded wp]
    define sets cascodes "vcp held to vdd and vcn to vss" [grounded {vcp vcn}]
    define sets p_gates "bp1 and bp2 held to vdd" [grounded {bp1 bp2}]
    define sets diodes "ib1 and ib2 held to vss" [grounded {ib1 ib2}]
    define sets all "every bias node held" [grounded]
    define sets d3_cccii1 "200 fF from xx1_d3 to vss" {{allpass xx1_d3 vss 200f}}
    define sets d3_both "100 fF from xx1_d3 and from xx2_d3 to vss" \
        {{allpass xx1_d3 vss 100f} {allpass xx2_d3 vss 100f}}
    define sets d3_cccii1_all "200 fF from xx1_d3 to vss and every bias node held" \
        [linsert [grounded] 0 {allpass xx1_d3 vss 200f}]
    define sets wp_1p "1 pF from wp to vdd" {{allpass wp vdd 1p}}

    define mirror_sets mirror_p "every bias node held" [grounded]
    define mirror_sets mirror_p_d3 "every bias node held and 200 fF from d3 of CCCII1 to vss" \
        [linsert [grounded] end {cccii1 d3 vss 200f}]
}

proc ::probe::chosen {variant names} {
    variable sets
    variable mirror_sets
    set known [expr {$variant eq "schematic" ? $mirror_sets : $sets}]
    foreach name $names {
        if {![dict exists $known $name]} {
            error "probe: no set '$name' for $variant; the sets are [join [dict keys $known] {, }]"
        }
    }
    return [expr {[llength $names] > 0 ? [lsort -unique $names] : [dict keys $known]}]
}

proc ::probe::needed {root path hint} {
    if {![file readable $path]} {
        error "probe: no [string range $path [string length $root/] end]; $hint"
    }
}

proc ::probe::text {path} {
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Line indices of ".subckt cell" and of its ".ends cell"
proc ::probe::block {lines cell} {
    set first [lsearch -nocase -regexp $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    set last [lsearch -nocase -regexp $lines "^\\.ends\\s+$cell\\s*\$"]
    if {$first < 0 || $last < $first} {
        error "probe: the cells hold no subcircuit $cell closed by '.ends $cell'"
    }
    return [list $first $last]
}

proc ::probe::inserted {text cell added} {
    set lines [split $text \n]
    lassign [block $lines $cell] first last
    return [join [linsert $lines $last {*}$added] \n]
}

proc ::probe::capacitors {text capacitors} {
    foreach item $capacitors {
        lassign $item cell node other farads
        set text [inserted $text $cell [list "Cprobe_$node $node $other $farads"]]
    }
    return $text
}

# The drain of device moved onto a node of its own, tied back through a
# zero volt source named source, whose current is then the drain current
proc ::probe::sensed {text cell device source} {
    set lines [split $text \n]
    lassign [block $lines $cell] first last
    set index [lsearch -nocase -regexp [lrange $lines $first $last] "^$device\\s"]
    if {$index < 0} {
        error "probe: no device $device in $cell"
    }
    incr index $first
    regexp {^(\S+\s+)(\S+)(.*)$} [lindex $lines $index] -> head drain tail
    lset lines $index "$head${drain}_$source$tail"
    return [inserted [join $lines \n] $cell [list "$source ${drain}_$source $drain 0"]]
}

# Header and DAC stand-in of a signoff ac deck around our own control lines
proc ::probe::deck {path control} {
    set lines [split [text $path] \n]
    set include [lsearch -exact $lines ".include cells.spice"]
    set start [lsearch -exact $lines ".control"]
    if {$include < 0 || $start < $include} {
        error "probe: $path has no '.include cells.spice' ahead of its control lines"
    }
    return [join [concat [lrange $lines 0 $include] [lrange $lines $include+1 $start-1] $control .end] \n]
}

proc ::probe::control {codes sweep lines written file} {
    return [list .control "set wr_singlescale" "set wr_vecnames" "foreach code $codes" \
        "alterparam code = \$code" reset op "ac $sweep" {*}$lines \
        "wrdata ${file}_{\$code}.txt $written" end .endc]
}

proc ::probe::parts {name expression} {
    return [list "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)"]
}

proc ::probe::signoff_folder {root variant corner} {
    variable spec
    return [file join $root build study hf $variant {*}$spec $corner]
}

# The signoff ac folder of a variant at a corner and its extracted cells as
# {folder cells}; the folder must hold the bench too
proc ::probe::bench {root variant corner} {
    set folder [signoff_folder $root $variant $corner]
    foreach file {run.sp cells.spice} {
        needed $root [file join $folder $file] "run tclsh study/allpass/hf.tcl $variant first"
    }
    return [list $folder [text [file join $folder cells.spice]]]
}

# Every run of a variant as {set corner folder deck cells codes file}
proc ::probe::runs {root variant names} {
    variable corners
    variable codes
    variable sets
    set runs {}
    foreach corner $corners {
        lassign [bench $root $variant $corner] folder cells
        set control [control $codes "dec 200 30e6 1e9" [concat [parts app i(vapp)] [parts apn i(vapn)]] \
            {app_re app_im apn_re apn_im} hf]
        set deck [deck [file join $folder run.sp] $control]
        foreach name $names {
            set added [capacitors $cells [dict get $sets $name capacitors]]
            lappend runs [list $name $corner [file join $root build study probe $variant $name $corner] \
                $deck $added $codes hf]
        }
    }
    return $runs
}

# The schematic cells with sense sources on the drains of XM3 and XMPCO1 of
# CCCII1, their ratio over its 10 kHz value written per code
proc ::probe::mirror_runs {root names} {
    variable mirror_sets
    variable mirror_deck
    variable mirror_codes
    set texts {}
    foreach cell {allpass cccii1 cccii2} {
        set path [file join $root build study hf $mirror_deck build netlist $cell.spice]
        needed $root $path "run tclsh study/allpass/hf.tcl $mirror_deck first"
        lappend texts [text $path]
    }
    # xschem closes the allpass subcircuit with a bare .ends
    lset texts 0 [regsub -line {^\.ends\s*$} [lindex $texts 0] ".ends allpass"]
    set cells [sensed [join $texts \n] cccii1 XM3 vsense_m3]
    set cells [sensed $cells cccii1 XMPCO1 vsense_mpco1]

    set path [file join [signoff_folder $root $mirror_deck tt] run.sp]
    needed $root $path "run tclsh study/allpass/hf.tcl $mirror_deck first"
    set ratio "v.xdut.xx1.vsense_mpco1#branch / v.xdut.xx1.vsense_m3#branch"
    set vectors [list "let ratio = $ratio" "let ratio = ratio / ratio\[0\]" {*}[parts mirror ratio]]
    set deck [deck $path [control $mirror_codes "dec 100 10e3 1e9" $vectors {mirror_re mirror_im} mirror]]
    set runs {}
    foreach name $names {
        set added [capacitors $cells [dict get $mirror_sets $name capacitors]]
        lappend runs [list $name tt [file join $root build study probe schematic $name tt] \
            $deck $added $mirror_codes mirror]
    }
    return $runs
}

# The vector of node as the bench sees it. A port of the core is read on the
# net the bench ties it to (ib1 and ib2 are ports), any other node in xdut.
proc ::probe::voltage {deck cells node} {
    set lines [split $cells \n]
    lassign [block $lines allpass] first
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    set index [lsearch -exact -nocase $ports $node]
    if {$index < 0} {
        return "v(xdut.$node)"
    }
    set instance [lsearch -inline -nocase -regexp [split $deck \n] {^xdut\s}]
    if {$instance eq ""} {
        error "probe: the bench has no instance xdut of the allpass core"
    }
    return "v([lindex [regexp -all -inline {\S+} $instance] $index+1])"
}

# The AC part of every independent source taken out, so that only our own
# source drives. The signoff bench drives iin with ac 1.
proc ::probe::silent {deck} {
    set source {(?i)\s+ac(?=\s|$)(\s+(\{[^\}]*\}|[-+.0-9]\S*)){0,2}}
    return [join [lmap line [split $deck \n] {
        if {[regexp -nocase {^[vi]\S*\s} $line]} {
            regsub $source $line {}
        } else {
            set line
        }
    }] \n]
}

# The deck and cells that put 1 A of AC into node and write |v(node)| over
# frequency to impedance_CODE.txt
proc ::probe::impedance_deck {path cells node} {
    variable impedance_code
    set cells [inserted $cells allpass [list "Iz 0 $node dc 0 ac 1"]]
    set deck [text $path]
    set lines [list "let z = mag([voltage $deck $cells $node])"]
    set control [control $impedance_code "dec 20 1e6 1e9" $lines z impedance]
    return [list [silent [deck $path $control]] $cells]
}

proc ::probe::nodes {nodes} {
    variable grounds
    foreach node $nodes {
        if {![dict exists $grounds $node]} {
            error "probe: no bias node '$node'; the nodes are [join [dict keys $grounds] {, }]"
        }
    }
    return [expr {[llength $nodes] > 0 ? [lsort -unique $nodes] : [dict keys $grounds]}]
}

# Every impedance run of a variant as {node corner folder deck cells codes file}
proc ::probe::impedance_runs {root variant nodes} {
    variable corners
    variable impedance_code
    set runs {}
    foreach corner $corners {
        lassign [bench $root $variant $corner] folder cells
        foreach node $nodes {
            lassign [impedance_deck [file join $folder run.sp] $cells $node] deck driven
            lappend runs [list $node $corner [file join $root build study probe $variant impedance $node $corner] \
                $deck $driven $impedance_code impedance]
        }
    }
    return $runs
}

# |Z| in kOhm at each of the impedance frequencies
proc ::probe::impedances {path} {
    variable impedance_frequencies
    set table [::wigwag::measure::read_columns probe $path {frequency z}]
    set frequencies [dict get $table frequency]
    set magnitudes [dict get $table z]
    return [lmap frequency $impedance_frequencies {
        format %.2f [expr {[::wigwag::measure::at $frequencies $magnitudes $frequency] / 1e3}]
    }]
}

# Peak in the band as {dB MHz} and the value at 30 MHz of every output of a
# wrdata file, each output as its real and imaginary part
proc ::probe::peaks {path outputs} {
    set columns [list frequency]
    foreach output $outputs {
        lappend columns ${output}_re ${output}_im
    }
    set table [::wigwag::measure::read_columns probe $path $columns]
    set frequencies [dict get $table frequency]
    set start [expr {max($::wigwag::hf::low, [lindex $frequencies 0])}]
    set result {}
    foreach output $outputs {
        set gains [::wigwag::measure::gain_db [dict get $table ${output}_re] [dict get $table ${output}_im]]
        lassign [::wigwag::hf::band_peak probe [file tail $path] $frequencies $gains] frequency peak
        lappend result [format %.2f $peak] [format %.1f [expr {$frequency / 1e6}]] \
            [format %.2f [::wigwag::measure::at $frequencies $gains $start]]
    }
    return $result
}

# Values of a table row. The schematic rows hold the mirror ratio in the apn
# columns, because zp1 of CCCII1 drives apn.
proc ::probe::values {variant path} {
    if {$variant eq "schematic"} {
        lassign [peaks $path mirror] peak frequency start
        return [list - - $peak $frequency - $start]
    }
    lassign [peaks $path {app apn}] app_peak app_frequency app_start apn_peak apn_frequency apn_start
    return [list $app_peak $app_frequency $apn_peak $apn_frequency $app_start $apn_start]
}

# A row of width values from the command measure given the file, or an
# error row
proc ::probe::row {variant name corner code path {measure {}} {width 6}} {
    if {$measure eq ""} {
        set measure [list values $variant]
    }
    if {[catch {{*}$measure $path} values]} {
        regsub -all {\s+} $values { } values
        set values [list "error: $values" {*}[lrepeat [expr {$width - 1}] -]]
    }
    return [list $variant $name $corner $code {*}$values]
}

proc ::probe::order {names row} {
    variable corners
    lassign $row variant name corner code
    return [format "%s %03d %d %02d" $variant [lsearch $names $name] [lsearch $corners $corner] $code]
}

# The table with the rows of the sets or nodes run replaced and the others
# kept, under the generated-by line of command, the notes and the columns
proc ::probe::rewrite {table rows names command notes columns} {
    set done [lsort -unique [lmap row $rows {lrange $row 0 1}]]
    set kept [lmap line [::variant::kept_lines $table {}] {
        set row [split $line \t]
        if {[lrange $row 0 1] in $done} continue
        set row
    }]
    set all [lmap pair [lsort -dictionary -index 0 [lmap row [concat $kept $rows] {list [order $names $row] $row}]] {
        lindex $pair 1
    }]
    set variants [lsort -unique [lmap row $all {lindex $row 0}]]
    set channel [open $table w]
    puts $channel "# generated by $command, rows of [join $variants {, }]"
    foreach note $notes {
        puts $channel "# $note"
    }
    puts $channel [join $columns \t]
    foreach row $all {
        puts $channel [join $row \t]
    }
    close $channel
}

proc ::probe::write {table rows} {
    variable sets
    variable mirror_sets
    rewrite $table $rows [concat [dict keys $sets] [dict keys $mirror_sets]] \
        "tclsh study/allpass/probe.tcl VARIANT \[SET ...\]" \
        {{In the schematic rows the apn columns hold |i(XMPCO1)/i(XM3)| of CCCII1 over its 10 kHz value.}} \
        {variant set corner code app_db app_mhz apn_db apn_mhz app_30_db apn_30_db}
}

proc ::probe::impedance_write {table rows} {
    variable grounds
    rewrite $table $rows [dict keys $grounds] "tclsh study/allpass/probe.tcl --impedance VARIANT \[NODE ...\]" {} \
        {variant node corner code z1_kohm z10_kohm z30_kohm z150_kohm}
}

# Every run written to its folder and simulated, then measured into rows as
# {failed rows}; measure and width as for row
proc ::probe::measured {variant runs {measure {}} {width 6}} {
    set folders {}
    foreach run $runs {
        lassign $run name corner folder deck cells
        ::wigwag::decks::write $folder $deck
        set channel [open [file join $folder cells.spice] w]
        puts -nonewline $channel $cells
        close $channel
        lappend folders $folder
    }
    set jobs [exec nproc]
    puts "probe: [llength $folders] runs of $variant, $jobs at a time"
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {::wigwag::decks::run $folders $jobs} message]
    if {$failed} {
        puts stderr "probe: $message"
    }

    set rows {}
    foreach run $runs {
        lassign $run name corner folder deck cells codes file
        foreach code $codes {
            set row [row $variant $name $corner $code [file join $folder ${file}_$code.txt] $measure $width]
            if {[string match error:* [lindex $row 4]]} {
                puts stderr "probe: $variant $name $corner code $code: [lindex $row 4]"
                set failed 1
            }
            lappend rows $row
        }
    }
    return [list $failed $rows]
}

proc ::probe::main {root table arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh study/allpass/probe.tcl VARIANT \[SET ...\]"
    }
    set names [lassign $arguments variant]
    set names [chosen $variant $names]
    if {$variant eq "schematic"} {
        set runs [mirror_runs $root $names]
        set known $::probe::mirror_sets
    } else {
        set runs [runs $root $variant $names]
        set known $::probe::sets
    }
    foreach name $names {
        puts "probe: $variant $name ([dict get $known $name text])"
    }
    lassign [measured $variant $runs] failed rows
    write $table $rows
    return $failed
}

proc ::probe::impedance {root table arguments} {
    variable impedance_code
    if {[llength $arguments] < 1} {
        error "usage: tclsh study/allpass/probe.tcl --impedance VARIANT \[NODE ...\]"
    }
    set nodes [nodes [lassign $arguments variant]]
    set runs [impedance_runs $root $variant $nodes]
    puts "probe: impedance of [join $nodes {, }] in $variant at code $impedance_code"
    lassign [measured $variant $runs impedances 4] failed rows
    impedance_write $table $rows
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--impedance"} {
        set command [list ::probe::impedance $root [file join $here impedance.tsv] [lrange $argv 1 end]]
    } else {
        set command [list ::probe::main $root [file join $here probe.tsv] $argv]
    }
    if {[catch $command failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
