package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::hf

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# A response file as the loop bench writes it: gain in dB of a flat curve at
# base with one point of height peak at frequency where, from start to stop
# at density points a decade and the stop frequency last, as ngspice ends a sweep
proc response {folder code base peak where {start 30e6} {stop 1e9} {density 400}} {
    set lines [list " frequency ixr ixi"]
    set frequencies {}
    for {set index 0} {$start * 10 ** ($index / double($density)) < $stop * 0.999999} {incr index} {
        lappend frequencies [expr {$start * 10 ** ($index / double($density))}]
    }
    lappend frequencies $stop
    foreach frequency $frequencies {
        set gain [expr {abs($frequency - $where) / $where < 2.8e-3 ? $peak : $base}]
        set magnitude [expr {10 ** ($gain / 20.0)}]
        # the phase turns with frequency, so both parts count
        set angle [expr {log10($frequency)}]
        lappend lines [format " %.10e %.10e %.10e" $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    set channel [open [file join $folder hf_$code.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

proc folder {name} {
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# Figures printed by the post script, as a dict
proc figures {folder} {
    set result [dict create]
    foreach line [lindex [::wigwag::hf::report $folder] 0] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

test just-past {a peak just past +1 dB reads over the bound, one just under reads under} {
    set over [folder over]
    set under [folder under]
    foreach code {0 8 15} {
        response $over $code -0.5 [expr {$code == 8 ? 1.002 : 0.2}] 100e6
        response $under $code -0.5 [expr {$code == 8 ? 0.998 : 0.2}] 100e6
    }
    list [dict get [figures $over] hf_peak_db] [dict get [figures $under] hf_peak_db]
} {1.0020 0.9980}

test codes-order {the worst code is reported whichever code holds it} {
    set first [folder first]
    set last [folder last]
    foreach code {0 8 15} low {1.3 0.4 0.8} high {0.4 0.8 1.3} {
        response $first $code 0 $low 60e6
        response $last $code 0 $high 60e6
    }
    set one [figures $first]
    set two [figures $last]
    list [dict get $one hf_peak_db] [dict get $two hf_peak_db] [dict get $one hf_peak_db_0] [dict get $two hf_peak_db_15]
} {1.3000 1.3000 1.3000 1.3000}

test band-edges {points at 30 MHz and 1 GHz count, a higher point below 30 MHz does not} {
    set edges [folder edges]
    response $edges 0 0 2.5 25e6 20e6
    response $edges 8 0 0.7 30e6
    response $edges 15 0 0.9 1e9
    set result [figures $edges]
    list [dict get $result hf_peak_db_0] [dict get $result hf_peak_db_8] [dict get $result hf_peak_mhz_8] \
        [dict get $result hf_peak_db_15] [dict get $result hf_peak_mhz_15]
} {0.0000 0.7000 30.00 0.9000 1000.00}

test missing-file {a code without its response file fails} -body {
    set partial [folder partial]
    response $partial 0 0 0.5 100e6
    response $partial 15 0 0.5 100e6
    ::wigwag::hf::report $partial
} -returnCodes error -match glob -result {*no data file*hf_8.txt*}

# The post script as signoff runs it: exit code, output and error output
proc post {folder} {
    global root
    set status [catch {exec tclsh [file join $root wigwag hf.tcl] $folder 2> [file join $folder post.err]} output]
    set channel [open [file join $folder post.err]]
    set errors [string trim [read $channel]]
    close $channel
    return [list $status $output $errors]
}

test post-missing {the post script leaves the worst out when a code has no response, and says so} {
    set partial [folder post-partial]
    response $partial 0 0 0.5 100e6
    response $partial 15 0 0.5 100e6
    lassign [post $partial] status output errors
    list $status [string match *hf_peak_db\ =* $output] [string match *hf_peak_db_15* $output] [string match "*no response for codes 8*" $errors]
} {0 0 1 1}

test post-garbled {the post script fails on a response file it cannot read} {
    set bad [folder post-garbled]
    foreach code {0 8 15} {
        response $bad $code 0 0.5 100e6
    }
    set channel [open [file join $bad hf_0.txt] a]
    puts $channel " 1.1e9 0.1"
    close $channel
    lassign [post $bad] status output errors
    list $status [string match "*line * has 2 values for 3 columns*" $errors]
} {1 1}

test post-whole {the post script prints every code and the worst when all responses are there} {
    set whole [folder post-whole]
    foreach code {0 8 15} peak {0.3 0.9 0.6} {
        response $whole $code 0 $peak 100e6
    }
    lassign [post $whole] status output errors
    list $status [lindex [split $output \n] end] $errors
} {0 {hf_peak_db = 0.9000} {}}

test garbled-file {a response file with a value that is no number fails} -body {
    set garbled [folder garbled]
    foreach code {0 8 15} {
        response $garbled $code 0 0.5 100e6
    }
    set channel [open [file join $garbled hf_8.txt] a]
    puts $channel " 1.1e9 nan 0.1"
    close $channel
    ::wigwag::hf::report $garbled
} -returnCodes error -match glob -result {*'nan' is not a number*}

test short-sweep {a sweep that stops short of 1 GHz fails} -body {
    set short [folder short]
    foreach code {0 8 15} {
        response $short $code 0 0.5 100e6 30e6 500e6
    }
    ::wigwag::hf::report $short
} -returnCodes error -match glob -result {*not 30e6 to 1e9*}

test sparse-band {75 points over the band fail, 76 do not (48 and 49 points a decade with the end point)} -body {
    set dense [folder dense]
    set sparse [folder sparse]
    foreach code {0 8 15} {
        response $dense $code 0 0.5 100e6 30e6 1e9 49
        response $sparse $code 0 0.5 100e6 30e6 1e9 [expr {$code == 15 ? 48 : 49}]
    }
    dict get [figures $dense] hf_peak_db
    ::wigwag::hf::report $sparse
} -returnCodes error -match glob -result {hf: *hf_15.txt has 75 points from 30e6 to 1e9 Hz, fewer than 76}

test band-gap {a sweep that jumps from 25 MHz to 1 GHz fails} -body {
    set gap [folder gap]
    foreach code {0 8 15} {
        response $gap $code 0 0.5 100e6
    }
    set channel [open [file join $gap hf_0.txt] w]
    puts $channel " frequency ixr ixi\n 2e7 1 0\n 2.5e7 1 0\n 3e7 1 0\n 1e9 1 0"
    close $channel
    ::wigwag::hf::report $gap
} -returnCodes error -match glob -result {*has 2 points from 30e6 to 1e9 Hz, fewer than 76}

test wrong-columns {a file without the imaginary part fails} -body {
    set columns [folder columns]
    foreach code {0 8 15} {
        response $columns $code 0 0.5 100e6
    }
    set channel [open [file join $columns hf_0.txt] w]
    puts $channel " frequency ixr\n 3e7 1\n 1e9 1"
    close $channel
    ::wigwag::hf::report $columns
} -returnCodes error -match glob -result {*has no column ixi*}

test empty-file {an empty response file fails} -body {
    set empty [folder empty]
    foreach code {0 8 15} {
        response $empty $code 0 0.5 100e6
    }
    close [open [file join $empty hf_15.txt] w]
    ::wigwag::hf::report $empty
} -returnCodes error -match glob -result {*holds no data*}

# Hand check on ngspice's own files: 1 A divides between R1 and a series
# R2-L-C branch, whose share R1/(R1 + R2 + jX) is largest at resonance,
# 1/(2 pi sqrt(LC)) = 200 MHz with L = 1 uH and C = 0.633 pF, where it is
# R1/(R1 + R2) = 0.8, or -1.94 dB
test ngspice-hand {the post script reads a series resonance from ngspice at its hand-calculated height and frequency} {
    set folder [folder spice]
    set deck [file join $folder deck.cir]
    set channel [open $deck w]
    puts $channel [join {
        "* hf hand check"
        "iin 0 iin dc 0 ac 1"
        "r1 iin 0 1k"
        "vsx1 iin a 0"
        "r2 a b 250"
        "l1 b c 1u"
        "c1 c 0 0.63325739p"
        ".control"
        "set wr_singlescale"
        "set wr_vecnames"
        "option numdgt=10"
        "ac dec 400 30e6 1e9"
        "let ixr = real(i(vsx1))"
        "let ixi = imag(i(vsx1))"
        "foreach code 0 8 15"
        "wrdata hf_{$code}.txt ixr ixi"
        "end"
        ".endc"
        ".end"} \n]
    close $channel
    exec sh -c {cd "$1" && ngspice -b deck.cir > run.log 2>&1} sh $folder
    set result [figures $folder]
    list [near [dict get $result hf_peak_db] [expr {20 * log10(1000.0 / 1250.0)}] 0.01] \
        [near [dict get $result hf_peak_mhz_8] 200 1.5]
} {1 1}

cleanupTests
