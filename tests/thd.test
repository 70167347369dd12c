package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases thd]
lappend ::auto_path [file join $root wigwag]
package require wigwag::thd

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc folder {name} {
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

proc write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# f0 of a code in these folders, 0.5 to 3.2 MHz as on the core
proc own {code} {
    return [expr {5e5 + 1.8e5 * $code}]
}

# {code f0 ...} of every code at its own f0, then the rows given
proc rows {args} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows $code [own $code]
    }
    return [list {*}$rows {*}$args]
}

# The f0 file as the bench echoes it
proc frequencies {folder {rows {}}} {
    if {[llength $rows] == 0} {
        set rows [rows]
    }
    set lines [list "code f0_hz"]
    foreach {code f0} $rows {
        lappend lines [format "%s %g" $code $f0]
    }
    write [file join $folder thd_f0.txt] $lines
}

# One run of a code from time 0 over periods whole periods at size samples a
# period, closing sample included. AP+ and AP- carry harmonics given as
# {order share ...} of a 10 uA fundamental; startup adds a 10% second
# harmonic to both over the first half of the run only. The text is kept,
# because most runs of every folder are the same clean sine.
proc run {folder level code app apn {periods 20} {size 200} {startup 0}} {
    global texts
    set f0 [own $code]
    set key [list $f0 $app $apn $periods $size $startup]
    if {![info exists texts($key)]} {
        set pi [expr {acos(-1)}]
        set lines [list " time app apn"]
        set step [expr {1.0 / $f0 / $size}]
        for {set index 0} {$index <= $periods * $size} {incr index} {
            set angle [expr {2 * $pi * $index / double($size)}]
            set early [expr {$startup && $index < $periods * $size / 2 ? 0.1 : 0.0}]
            set values {}
            foreach harmonics [list $app $apn] sign {1 -1} {
                set value [expr {sin($angle) + $early * sin(2 * $angle)}]
                foreach {order share} $harmonics {
                    set value [expr {$value + $share * sin($order * $angle + 0.4)}]
                }
                lappend values [expr {$sign * 10e-6 * $value + 2e-6}]
            }
            lappend lines [format " %.10e %.10e %.10e" [expr {$index * $step}] {*}$values]
        }
        set texts($key) $lines
    }
    write [file join $folder thd_${level}_$code.txt] $texts($key)
}

# A whole bench folder, every code at its own f0 and clean but for the
# changes, given as {code figure harmonics ...} with figure app20 to apn80
proc bench {name {changes {}}} {
    set folder [folder $name]
    frequencies $folder
    set shares [dict create]
    foreach {code figure harmonics} $changes {
        dict set shares $code $figure $harmonics
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach level {20 80} {
            set app {}
            set apn {}
            foreach output {app apn} {
                if {[dict exists $shares $code $output$level]} {
                    set $output [dict get $shares $code $output$level]
                }
            }
            run $folder $level $code $app $apn
        }
    }
    return $folder
}

# Figures of a folder, as a dict
proc figures {folder} {
    set result [dict create]
    foreach line [wigwag::thd::report $folder] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

# The largest of each figure and its code, in the order printed
proc worst {result} {
    dict filter $result key *_pct *_code
}

# Readings

test known {1% second and 0.5% third harmonic read sqrt(1 + 0.25) = 1.1180%, a clean sine 0} {
    set result [figures [bench known {5 app20 {2 0.01 3 0.005} 5 app80 {3 0.005 2 0.01}}]]
    list [worst $result] [dict get $result app20_pct_5] [dict get $result app20_pct_4] [dict get $result apn80_pct_5]
} [list {app20_pct 1.1180 apn20_pct 0.0000 app80_pct 1.1180 apn80_pct 0.0000 app20_code 5 apn20_code 0 app80_code 5 apn80_code 0} 1.1180 0.0000 0.0000]

test just-past {2.01% reads above the 2% bound and 1.99% below it, away from code 8, on every figure} {
    set result [figures [bench past {
        3 app20 {2 0.0199} 12 app20 {2 0.0201}
        3 apn20 {3 0.0201} 12 apn20 {3 0.0199}
        6 app80 {5 0.0199}
        1 apn80 {10 0.0199} 15 apn80 {10 0.0201}
    }]]
    list [worst $result] [dict get $result app20_pct_3] [dict get $result apn20_pct_12] [dict get $result apn80_pct_1]
} [list {app20_pct 2.0100 apn20_pct 2.0100 app80_pct 1.9900 apn80_pct 2.0100 app20_code 12 apn20_code 3 app80_code 6 apn80_code 15} 1.9900 1.9900 1.9900]

# Each figure has its worst at a low code and a lesser one at a high code,
# then the other way round, with values that differ between figures.
foreach {order shares} {
    low {1 0.015 14 0.010 2 0.014 13 0.009 3 0.013 12 0.008 4 0.012 11 0.007}
    high {1 0.010 14 0.015 2 0.009 13 0.014 3 0.008 12 0.013 4 0.007 11 0.012}
} {
    test greatest-$order "every figure takes its larger code, the worst at the $order code" {
        set changes {}
        foreach figure {app20 apn20 app80 apn80} {lower share_low upper share_high} $shares {
            lappend changes $lower $figure [list 2 $share_low] $upper $figure [list 3 $share_high]
        }
        set result [figures [bench greatest-$order $changes]]
        list [worst $result] [lmap name {app20_pct_1 app20_pct_14 apn80_pct_4 apn80_pct_11} {dict get $result $name}]
    } [dict get {
        low {{app20_pct 1.5000 apn20_pct 1.4000 app80_pct 1.3000 apn80_pct 1.2000 app20_code 1 apn20_code 2 app80_code 3 apn80_code 4} {1.5000 1.0000 1.2000 0.7000}}
        high {{app20_pct 1.5000 apn20_pct 1.4000 app80_pct 1.3000 apn80_pct 1.2000 app20_code 14 apn20_code 13 app80_code 12 apn80_code 11} {1.0000 1.5000 0.7000 1.2000}}
    } $order]
}

test tie {equal figures at two codes report the lower code} {
    set result [figures [bench tie {11 app20 {2 0.01} 4 app20 {2 0.01} 9 apn80 {3 0.02} 6 apn80 {3 0.02}}]]
    list [dict get $result app20_pct] [dict get $result app20_code] [dict get $result apn80_pct] [dict get $result apn80_code]
} {1.0000 4 2.0000 6}

test harmonic-eleven {the 11th harmonic lies beyond the ten counted} {
    set result [figures [bench eleven {10 app20 {11 0.05} 10 apn20 {10 0.01}}]]
    list [near [dict get $result app20_pct] 0 1e-4] [dict get $result apn20_pct] [dict get $result apn20_code]
} {1 1.0000 10}

test last-periods {distortion before the last 10 periods does not count} {
    set folder [bench startup]
    run $folder 20 13 {3 0.005} {} 20 200 1
    set result [figures $folder]
    list [dict get $result app20_pct] [dict get $result app20_code] [near [dict get $result apn20_pct_13] 0 1e-4]
} {0.5000 13 1}

test own-f0 {every code is read at its own f0 from thd_f0.txt, and printed with it} {
    set folder [bench own]

    # ngspice echoes some frequencies with a capital E
    set path [file join $folder thd_f0.txt]
    set lines [split [string trim [viewFile $path]] \n]
    write $path [lreplace $lines 11 11 "10 2.3E+06"]

    set result [figures $folder]
    set printed [lmap code {0 1 8 10 15} {dict get $result thd_f0_hz_$code}]
    list [worst $result] $printed
} {{app20_pct 0.0000 apn20_pct 0.0000 app80_pct 0.0000 apn80_pct 0.0000 app20_code 0 apn20_code 0 app80_code 0 apn80_code 0} {500000.0 680000.0 1940000.0 2300000.0 3200000.0}}

test other-f0 {a clean run read at another code's f0 shows leakage} {
    set folder [bench other]
    frequencies $folder [dict replace [rows] 7 [own 8]]
    set result [figures $folder]
    list [expr {[dict get $result app20_pct_7] > 1}] [dict get $result app20_code] [dict get $result thd_f0_hz_7]
} {1 7 1940000.0}

test printed-order {the worst four, their codes, then five figures a code from 0 to 15} {
    set names [dict keys [figures [bench order]]]
    list [llength $names] [lrange $names 0 12] [lrange $names end-4 end]
} {88 {app20_pct apn20_pct app80_pct apn80_pct app20_code apn20_code app80_code apn80_code app20_pct_0 apn20_pct_0 app80_pct_0 apn80_pct_0 thd_f0_hz_0} {app20_pct_15 apn20_pct_15 app80_pct_15 apn80_pct_15 thd_f0_hz_15}}

# The f0 file

test f0-missing-code {an f0 file without code 9 fails} -body {
    set folder [bench no-nine]
    frequencies $folder [dict remove [rows] 9]
    figures $folder
} -returnCodes error -result {thd: thd_f0.txt has no f0 for code 9}

test f0-twice {an f0 file with code 4 twice fails} -body {
    set folder [bench twice]
    frequencies $folder [rows 4 9e5]
    figures $folder
} -returnCodes error -result {thd: thd_f0.txt holds code 4 twice}

foreach {name code} {16 16 negative -1 fraction 3.5} {
    test f0-code-$name "an f0 file with code $code fails" -body {
        set folder [bench code-$name]
        frequencies $folder [rows $code 2e6]
        figures $folder
    } -returnCodes error -result "thd: thd_f0.txt has code $code, not one of 0 to 15"
}

foreach {name value} {zero 0 negative -2e6} {
    test f0-$name "an f0 of $value at code 6 fails" -body {
        set folder [bench f0-$name]
        frequencies $folder [lreplace [rows] 13 13 $value]
        figures $folder
    } -returnCodes error -result "thd: thd_f0.txt gives f0 = [format %g $value] Hz at code 6, not a positive frequency"
}

test f0-garbled {an f0 that is no number fails} -body {
    set folder [bench f0-garbled]
    set path [file join $folder thd_f0.txt]
    set lines [split [string trim [viewFile $path]] \n]
    write $path [lreplace $lines 8 8 "7 nan"]
    figures $folder
} -returnCodes error -match glob -result {measure: *thd_f0.txt line 9: 'nan' is not a number}

foreach {header missing} {{code f0} f0_hz {index f0_hz} code} {
    test f0-column-$missing "an f0 file without $missing fails" -body {
        set folder [bench column-$missing]
        write [file join $folder thd_f0.txt] [list $header "0 2e6"]
        figures $folder
    } -returnCodes error -result "thd: thd_f0.txt has no column $missing"
}

# Run files of one code

test missing-run {a missing run file of code 13 fails} -body {
    set folder [bench missing]
    file delete [file join $folder thd_80_13.txt]
    figures $folder
} -returnCodes error -match glob -result {measure: no data file *thd_80_13.txt}

test garbled-run {a run file of code 2 with a value that is no number fails} -body {
    set folder [bench garbled]
    set channel [open [file join $folder thd_20_2.txt] a]
    puts $channel " 1.0e-5 nan 0"
    close $channel
    figures $folder
} -returnCodes error -match glob -result {measure: *thd_20_2.txt line 4003: 'nan' is not a number}

test missing-column {a run file of code 11 without apn fails} -body {
    set folder [bench apn]
    write [file join $folder thd_80_11.txt] {" time app" " 0 0" " 1e-9 1"}
    figures $folder
} -returnCodes error -result {thd: thd_80_11.txt has no column apn}

test few-samples {20 samples a period are too few for 10 harmonics} -body {
    set folder [bench few]
    run $folder 20 15 {} {} 20 20
    figures $folder
} -returnCodes error -result {thd: thd_20_15.txt app: 200 samples are too few for 10 harmonics over 10 periods}

test short-run {a run of 8 periods is shorter than the 10 measured} -body {
    set folder [bench short]
    run $folder 80 4 {} {} 8
    figures $folder
} -returnCodes error -result {thd: thd_80_4.txt app: the run is shorter than 10 periods}

test uneven-step {a run that was not linearized fails} -body {
    set folder [bench uneven]
    set path [file join $folder thd_20_0.txt]
    set lines [split [string trim [viewFile $path]] \n]
    write $path [lreplace $lines 100 100 [regsub {^ \S+} [lindex $lines 100] { 9.9300000000e-07}]]
    figures $folder
} -returnCodes error -result {thd: thd_20_0.txt: uneven time step near 9.9300000000e-07 s}

# The post script as signoff runs it: exit code, output and error output
proc post {folder} {
    global root
    set status 0
    set output [file join $folder post.out]
    set errors [file join $folder post.err]
    if {[catch {exec tclsh [file join $root wigwag thd.tcl] $folder > $output 2> $errors}]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]]
}

test post-whole {the post script prints the worst four, their codes and every code's figures} {
    set folder [bench post-whole {
        2 app20 {2 0.01} 14 app20 {3 0.005}
        9 apn20 {2 0.004}
        3 app80 {2 0.02} 11 app80 {2 0.03}
        14 apn80 {3 0.02}
    }]
    lassign [post $folder] status output errors
    list $status [expr {$output eq [string trim [viewFile [file join $cases post_whole.txt]]]}] $errors
} {0 1 {}}

test post-failed {a failed run at code 13 prints no figure, not even those of the good codes, and one line} {
    set folder [bench post-failed {2 app20 {2 0.01}}]
    run $folder 80 13 {} {} 8
    lassign [post $folder] status output errors
    list $status $output $errors
} {1 {} {thd: thd_80_13.txt app: the run is shorter than 10 periods}}

test post-missing-run {a missing run file of code 7 prints no figure} {
    set folder [bench post-missing-run]
    file delete [file join $folder thd_20_7.txt]
    lassign [post $folder] status output errors
    list $status $output [string match {thd: no data file *thd_20_7.txt} $errors]
} {1 {} 1}

test post-missing {a missing f0 file prints no figure} {
    set folder [bench post-missing]
    file delete [file join $folder thd_f0.txt]
    lassign [post $folder] status output errors
    list $status $output [string match {thd: no data file *thd_f0.txt} $errors]
} {1 {} 1}

test post-twice {an f0 file with a code twice prints no figure} {
    set folder [bench post-twice]
    frequencies $folder [rows 3 1e6]
    post $folder
} {1 {} {thd: thd_f0.txt holds code 3 twice}}

cleanupTests
