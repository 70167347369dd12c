# Loop AC and THD of the drawn variant on the extracted cells, against its
# schematic study figures: tclsh study/conveyor/extracted.tcl VARIANT
# Needs make views and the study's results for VARIANT; writes the table
# between the extracted markers of doc/conveyor.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::measure
package require wigwag::sizes
package require wigwag::doc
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
    set drawn [::study::devices [read_text [file join build netlist $cell.spice]] $cell]
    set studied [::study::devices [::study::subcircuit $cell [dict get $variant candidate] [dict get $variant $cell]] $cell]
    if {$drawn ne $studied} {
        fail "build/netlist/$cell.spice does not hold the devices of variant $name"
    }
}
set sizes [wigwag::sizes::load design/sizes.tcl]
if {![dict exists $sizes allpass rz] || [list res_high_po {*}[dict get $sizes allpass rz]] ne [dict get $variant rz]} {
    fail "the lead of design/sizes.tcl is not variant $name's Rz"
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
if {abs([dict get $sizes allpass capacitance] / $farads - 1) > 0.005} {
    fail "C of design/sizes.tcl is not the $farads F of variant $name"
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

proc table {path} {
    return [wigwag::measure::read_table [file join $path data.txt]]
}

set wrdata {set wr_singlescale
set wr_vecnames}

# The study's loop deck of one corner at code 8 with the extracted cells;
# returns its folder
proc extracted_deck {corner bench control} {
    global build name folder corners extracted variant farads
    set header [wigwag::corners::header [dict get $corners $corner]]
    set ::study::nodesets [study::read_nodesets [file join $build $name $corner pin_8 run.log]]
    set path [file join $folder $corner $bench]
    ::study::write_deck $path [::study::swap_cells $extracted $variant \
        [study::loop_deck "$name loop $bench on the extracted cells, $corner" $header $variant $farads 8 $control]]
    return $path
}

# AC at code 8
set folders {}
foreach corner [dict keys $corners] {
    lappend folders [extracted_deck $corner ac_8 [list "iin 0 iin dc 0 ac 1" .control $wrdata "ac dec 40 1e3 1e9" \
        "let ixr = real(i(vsx1))" "let ixi = imag(i(vsx1))" "wrdata data.txt ixr ixi" .endc]]
}
::study::run_all $folders $jobs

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
    set f0 [dict get $figures $corner f0]
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 400}]
    lappend folders [extracted_deck $corner tran_8_20 [list "iin 0 iin dc 0 sin(0 10e-6 $f0)" .control $wrdata "save i(vsx1)" \
        "tran $step [expr {16 * $period}] [expr {12 * $period}] $step" "linearize" "wrdata data.txt i(vsx1)" .endc]]
}
::study::run_all $folders $jobs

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
