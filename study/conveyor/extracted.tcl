# Loop AC and THD of the drawn variant on the extracted cells, against its
# schematic study figures: tclsh study/conveyor/extracted.tcl VARIANT
# Needs make views and the study's results for VARIANT; writes the table
# between the extracted markers of doc/conveyor.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root wigwag corners.tcl]
source [file join $root wigwag measure.tcl]
source [file join $root wigwag sizes.tcl]
source [file join $root wigwag doc.tcl]
source [file join $here candidates.tcl]
source [file join $here benches.tcl]
source [file join $here sizes.tcl]

proc fail {message} {
    puts stderr "extracted: $message"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: tclsh study/conveyor/extracted.tcl VARIANT"
    exit 2
}
set name [lindex $argv 0]
if {![dict exists $::study::variants $name]} {
    fail "no variant '$name'"
}
set variant [dict get $::study::variants $name]
set build [file join $root build study conveyor]
set folder [file join $build $name extracted]
set jobs [expr {max(1, [exec nproc] - 1)}]
set corners [wigwag::corners::read [file join $root signoff phaser.limits.toml]]

# Kit devices of one subcircuit as sorted {drain gate source body model w l m}
proc devices {text cell} {
    set inside 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x"} continue
        set nodes {}
        set values [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                dict set values $key $value
            } else {
                lappend nodes $word
            }
        }
        lappend result [list {*}$nodes [expr {double([dict get $values w])}] [expr {double([dict get $values l])}] \
            [expr {int([dict get $values m])}]]
    }
    return [lsort $result]
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The drawn cells must be the variant's devices, or the comparison means nothing
foreach cell {cccii1 cccii2} {
    set drawn [devices [read_text [file join build netlist $cell.spice]] $cell]
    set studied [devices [::study::subcircuit $cell [dict get $variant candidate] [dict get $variant $cell]] $cell]
    if {$drawn ne $studied} {
        fail "build/netlist/$cell.spice does not hold the devices of variant $name"
    }
}
set sizes [wigwag::sizes::load design/sizes.tcl]
if {[list res_high_po {*}[dict get $sizes allpass rz]] ne [dict get $variant rz]} {
    fail "Rz of design/sizes.tcl is not that of variant $name"
}

# Schematic figures and node voltages of the study run
set results [dict create]
set farads {}
foreach line [split [string trim [read_text [file join $build $name.results]]] \n] {
    lassign $line key values
    if {$key eq "capacitor"} {
        set farads $values
    } else {
        dict set results $key $values
    }
}
if {![string is double -strict $farads]} {
    fail "the study results of $name hold no capacitor"
}

if {[catch {exec signoff extract signoff/phaser.toml cccii1 cccii2 2>@1} output]} {
    fail "signoff extract failed: $output"
}
set extracted [dict create]
foreach cell {cccii1 cccii2} {
    set text [read_text [file join build extracted $cell.spice]]
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        fail "build/extracted/$cell.spice has no subcircuit $cell"
    }
    dict set extracted $cell text $text
    dict set extracted $cell ports [regexp -all -inline {\S+} $ports]
    set nets {}
    foreach line [split $text \n] {
        if {[string match {[XxCcRr]*} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] < 0} {
                    lappend nets [string tolower $word]
                }
            }
        }
    }
    dict set extracted $cell nets [lsort -unique $nets]
}

# The study deck with the extracted subcircuits in place of its own. A cell
# without a z- output has no zn port, so its instance loses that terminal.
proc swap {deck} {
    global extracted variant
    foreach cell {cccii1 cccii2} instance {xc1 xc2} {
        set pattern "\\.subckt $cell .*?\\.ends $cell"
        if {[regsub $pattern $deck [string map {\\ \\\\ & \\&} [string trim [dict get $extracted $cell text]]] deck] != 1} {
            fail "the study deck has no subcircuit $cell"
        }
        set ports [::study::ports [dict get $variant $cell]]
        set lines {}
        foreach line [split $deck \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq $instance} {
                set keep [list $instance]
                foreach port $ports net [lrange $words 1 [llength $ports]] {
                    if {$port in [dict get $extracted $cell ports]} {
                        lappend keep $net
                    }
                }
                set line [join [concat $keep [lrange $words [expr {[llength $ports] + 1}] end]] " "]
            }
            # node voltages of inner nets the layout does not keep are dropped
            if {[regexp {^\.nodeset v\(xc([12])\.([^)]+)\)} $line -> which net]
                    && $net ni [dict get $extracted cccii$which nets]} {
                continue
            }
            lappend lines $line
        }
        set deck [join $lines \n]
    }
    return $deck
}

proc write_deck {path text} {
    file delete -force $path
    file mkdir $path
    set channel [open [file join $path deck.cir] w]
    puts $channel $text
    close $channel
    set channel [open [file join $path .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
}

proc run_all {folders} {
    global jobs
    set script {cd "$1" && ngspice -b deck.cir > run.log 2>&1 || echo "$1: ngspice failed" >&2}
    exec xargs -P $jobs -I @ sh -c $script sh @ << [join $folders \n] 2>@ stderr
}

proc table {path} {
    return [wigwag::measure::read_table [file join $path data.txt]]
}

set wrdata {set wr_singlescale
set wr_vecnames}

# AC at code 8
set folders {}
foreach corner [dict keys $corners] {
    set header [wigwag::corners::header [dict get $corners $corner]]
    set ::study::nodesets [study::read_nodesets [file join $build $name $corner pin_8 run.log]]
    set control [list "iin 0 iin dc 0 ac 1" .control $wrdata "ac dec 40 1e3 1e9" \
        "let ixr = real(i(vsx1))" "let ixi = imag(i(vsx1))" "wrdata data.txt ixr ixi" .endc]
    set path [file join $folder $corner ac_8]
    write_deck $path [swap [study::loop_deck "$name loop ac on the extracted cells, $corner, code 8" $header $variant $farads 8 $control]]
    lappend folders $path
}
run_all $folders

set figures [dict create]
foreach corner [dict keys $corners] {
    set data [table [file join $folder $corner ac_8]]
    set phases [wigwag::measure::unwrap [dict get $data ixr] [dict get $data ixi]]
    if {[lindex $phases 0] < 0} {
        set phases [lmap phase $phases {expr {$phase + 360}}]
    }
    set f0 [wigwag::measure::crossing [dict get $data frequency] $phases 90]
    set band [wigwag::measure::band_split [dict get $data frequency] \
        [wigwag::measure::gain_db [dict get $data ixr] [dict get $data ixi]] $f0]
    dict set figures $corner f0 $f0
    dict set figures $corner deviation [dict get $band deviation]
}

# THD at code 8, 20 uA peak-to-peak at the extracted f0, as the study runs it
set folders {}
foreach corner [dict keys $corners] {
    set header [wigwag::corners::header [dict get $corners $corner]]
    set ::study::nodesets [study::read_nodesets [file join $build $name $corner pin_8 run.log]]
    set f0 [dict get $figures $corner f0]
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 400}]
    set control [list "iin 0 iin dc 0 sin(0 10e-6 $f0)" .control $wrdata "save i(vsx1)" \
        "tran $step [expr {16 * $period}] [expr {12 * $period}] $step" "linearize" "wrdata data.txt i(vsx1)" .endc]
    set path [file join $folder $corner tran_8_20]
    write_deck $path [swap [study::loop_deck "$name loop tran on the extracted cells, $corner, code 8" $header $variant $farads 8 $control]]
    lappend folders $path
}
run_all $folders

foreach corner [dict keys $corners] {
    set data [table [file join $folder $corner tran_8_20]]
    set wave [wigwag::measure::last_periods [dict get $data time] [dict get $data i(vsx1)] [dict get $figures $corner f0] 4]
    dict set figures $corner thd [wigwag::measure::thd $wave 4]
}

# Schematic against extracted
set lines [list "Written by \`tclsh study/conveyor/extracted.tcl $name\` from the study's loop decks at code 8, once with the study's own netlists (\`make study\`) and once with the cells extracted by \`signoff extract\`; Rz and C as in the study, decks in build/study/conveyor/$name/extracted." ""]
lappend lines [wigwag::doc::row {corner "f0, schematic (MHz)" "f0, extracted (MHz)" "gain deviation, schematic (dB)" "gain deviation, extracted (dB)" "moved (dB)" "THD 20 uApp, schematic (%)" "THD, extracted (%)" "moved (points)"}]
lappend lines [wigwag::doc::row [lrepeat 9 ---]]
foreach corner [dict keys $corners] {
    set key [list $name $corner loop 8]
    foreach figure {f0 band thd20} {
        if {![dict exists $results $key $figure]} {
            fail "the study results of $name hold no $figure at $corner"
        }
    }
    set schematic [dict create f0 [dict get $results $key f0] deviation [dict get $results $key band deviation] \
        thd [dict get $results $key thd20]]
    set extracted_figures [dict get $figures $corner]
    lappend lines [wigwag::doc::row [list $corner \
        [format %.3f [expr {[dict get $schematic f0] / 1e6}]] [format %.3f [expr {[dict get $extracted_figures f0] / 1e6}]] \
        [format %+.2f [dict get $schematic deviation]] [format %+.2f [dict get $extracted_figures deviation]] \
        [format %+.2f [expr {[dict get $extracted_figures deviation] - [dict get $schematic deviation]}]] \
        [format %.2f [dict get $schematic thd]] [format %.2f [dict get $extracted_figures thd]] \
        [format %+.2f [expr {[dict get $extracted_figures thd] - [dict get $schematic thd]}]]]]
}
puts [join $lines \n]
if {[catch {wigwag::doc::splice doc/conveyor.md $lines extracted} message]} {
    fail $message
}
