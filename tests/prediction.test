package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::prediction

# Predicted f0 of a corner and code: 1 MHz at code 0, 10% more each code,
# and a corner factor so corners differ
proc predicted {corner code} {
    set factor [dict get {tt 1.0 slow_cold 0.8 fast_hot 1.25} $corner]
    return [expr {1e6 * $factor * 1.1 ** $code}]
}

# A prediction file as the sizing tool writes it, with header comments, the
# columns in the order given and every code of every corner; rows holds
# further lines to append
proc prediction {name {header {corner code f0_hz io2_a rx2_ohm capacitance_f}} {rows {}}} {
    set lines [list "# f0 predicted by the sizing model" "# one row per corner and code" [join $header ,]]
    foreach corner {tt slow_cold fast_hot} {
        for {set code 0} {$code < 16} {incr code} {
            set cells [dict create corner $corner code $code f0_hz [predicted $corner $code] \
                io2_a [expr {1e-6 * (1 + $code)}] rx2_ohm 25000 capacitance_f 3.2e-12]
            lappend lines [join [lmap column $header {dict get $cells $column}] ,]
        }
    }
    return [makeFile [join [concat $lines $rows] \n] $name]
}

# The same with the lines matching pattern left out
proc without {name pattern} {
    set path [prediction $name]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [makeFile [join [lsearch -all -inline -not -regexp $lines $pattern] \n] $name]
}

test whole-corner {every code of a corner comes back with its f0} {
    set table [wigwag::prediction::corner [prediction whole.csv] slow_cold]
    list [dict size $table] [expr {[dict get $table 0] == [predicted slow_cold 0]}] \
        [expr {[dict get $table 15] == [predicted slow_cold 15]}]
} {16 1 1}

test column-order {columns in another order and extra columns are read by name} {
    set path [prediction order.csv {rx2_ohm f0_hz capacitance_f code io2_a corner}]
    set table [wigwag::prediction::corner $path fast_hot]
    expr {[dict get $table 8] == [predicted fast_hot 8]}
} 1

test spaces-and-quotes {spaces around cells, quoted cells and blank lines are accepted} {
    set lines [list "# f0 predicted by the sizing model" " \"corner\" , code , f0_hz" ""]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines " \"tt\" , $code , [predicted tt $code] " ""
    }
    set table [wigwag::prediction::corner [makeFile [join $lines \r\n] quoted.csv] tt]
    list [dict size $table] [expr {[dict get $table 15] == [predicted tt 15]}]
} {16 1}

test missing-file {a missing file fails} -body {
    wigwag::prediction::corner [file join [temporaryDirectory] none.csv] tt
} -returnCodes error -result "prediction: cannot read [file join [temporaryDirectory] none.csv]"

test no-header {a file of comments only has no header} -body {
    wigwag::prediction::corner [makeFile "# f0 predicted by the sizing model\n\n# nothing yet" header.csv] tt
} -returnCodes error -match glob -result {prediction: *header.csv has no header row}

test missing-column {a file without f0_hz fails} -body {
    wigwag::prediction::corner [prediction column.csv {corner code io2_a}] tt
} -returnCodes error -match glob -result {prediction: *column.csv has no column f0_hz}

test twice-named {a column named twice fails} -body {
    wigwag::prediction::corner [prediction twice.csv {corner code f0_hz code}] tt
} -returnCodes error -match glob -result {*names a column twice}

test wrong-cells {a row with a cell too few fails and names its line} -body {
    wigwag::prediction::corner [prediction cells.csv {corner code f0_hz} {tt,3}] tt
} -returnCodes error -match glob -result {prediction: *cells.csv line 52 has 2 cells for 3 columns}

test garbled-f0 {an f0 that is no number fails} -body {
    set path [without garbled.csv {^tt,4,}]
    set channel [open $path a]
    puts $channel tt,4,1.4e6x,5e-6,25000,3.2e-12
    close $channel
    wigwag::prediction::corner $path tt
} -returnCodes error -match glob -result {*f0_hz '1.4e6x' is not a positive number}

foreach value {0 -1.2e6 nan} {
    test f0-$value "an f0 of $value fails" -body {
        wigwag::prediction::corner [prediction f0.csv {corner code f0_hz} [list typical,0,$value]] tt
    } -returnCodes error -match glob -result "*f0_hz '$value' is not a positive number"
}

foreach code {16 -1 2.5 x {}} {
    test code-$code "code '$code' fails" -body {
        wigwag::prediction::corner [prediction code.csv {corner code f0_hz} [list typical,$code,1e6]] tt
    } -returnCodes error -match glob -result "*code '$code' is not an integer from 0 to 15"
}

test duplicate-row {a corner and code given twice fails, even with the same f0} -body {
    wigwag::prediction::corner [prediction duplicate.csv {corner code f0_hz} [list tt,07,[predicted tt 7]]] fast_hot
} -returnCodes error -match glob -result {*line 52 repeats corner tt code 7}

test missing-corner {a corner without rows fails} -body {
    wigwag::prediction::corner [without corner.csv {^fast_hot,}] fast_hot
} -returnCodes error -match glob -result {prediction: *corner.csv has no rows for corner fast_hot}

test missing-code {a corner without all 16 codes fails and names the missing ones} -body {
    wigwag::prediction::corner [without code.csv {^slow_cold,(3|15),}] slow_cold
} -returnCodes error -match glob -result {*has no row for corner slow_cold code 3, 15}

test other-corner {a gap in one corner does not stop another corner from being read} {
    dict size [wigwag::prediction::corner [without gap.csv {^slow_cold,3,}] tt]
} 16

cleanupTests
