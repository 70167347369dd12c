package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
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

# The f0 file as the bench writes it, an index scale and one row
proc frequency {folder f0} {
    write [file join $folder thd_f0.txt] [list " index f0_hz" [format " 0.0000000000e+00 %.10e" $f0]]
}

# One run at f0 from time 0 over periods whole periods at size samples a
# period, closing sample included. AP+ and AP- carry harmonics given as
# {order share ...} of a 10 uA fundamental; startup adds a 10% second
# harmonic to both over the first half of the run only.
proc run {folder level f0 app apn {periods 20} {size 200} {startup 0}} {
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
    write [file join $folder thd_$level.txt] $lines
}

# A whole bench folder at 2 MHz
proc bench {name app20 apn20 app80 apn80} {
    set folder [folder $name]
    frequency $folder 2e6
    run $folder 20 2e6 $app20 $apn20
    run $folder 80 2e6 $app80 $apn80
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

test known {1% second and 0.5% third harmonic read sqrt(1 + 0.25) = 1.1180%, a clean sine 0} {
    set result [figures [bench known {2 0.01 3 0.005} {} {3 0.005 2 0.01} {}]]
    list [dict get $result app20_pct] [near [dict get $result apn20_pct] 0 1e-4] \
        [dict get $result app80_pct] [near [dict get $result apn80_pct] 0 1e-4] [dict get $result thd_f0_hz]
} {1.1180 1 1.1180 1 2000000.0}

test just-past {2.01% reads above the 2% bound and 1.99% below it, on either output} {
    set result [figures [bench past {2 0.0201} {3 0.0199} {5 0.0199} {10 0.0201}]]
    dict map {name value} $result {set value}
} {app20_pct 2.0100 apn20_pct 1.9900 app80_pct 1.9900 apn80_pct 2.0100 thd_f0_hz 2000000.0}

test harmonic-eleven {the 11th harmonic lies beyond the ten counted} {
    set result [figures [bench eleven {11 0.05} {10 0.01} {} {}]]
    list [near [dict get $result app20_pct] 0 1e-4] [dict get $result apn20_pct]
} {1 1.0000}

test last-periods {distortion before the last 10 periods does not count} {
    set folder [bench startup {} {} {} {}]
    run $folder 20 2e6 {3 0.005} {} 20 200 1
    list [dict get [figures $folder] app20_pct] [near [dict get [figures $folder] apn20_pct] 0 1e-4]
} {0.5000 1}

test f0-read {the sine runs at the f0 of thd_f0.txt} {
    set folder [folder other]
    frequency $folder 1.37e6
    run $folder 20 1.37e6 {2 0.01} {}
    run $folder 80 1.37e6 {} {2 0.015}
    set result [figures $folder]
    list [dict get $result thd_f0_hz] [dict get $result app20_pct] [dict get $result apn80_pct]
} {1370000.0 1.0000 1.5000}

foreach value {0 -2e6} {
    test f0-$value "an f0 of $value fails" -body {
        set folder [bench f0-$value {} {} {} {}]
        frequency $folder $value
        figures $folder
    } -returnCodes error -match glob -result "thd: thd_f0.txt gives f0 = * Hz, not a positive frequency"
}

test f0-rows {an f0 file of two rows fails} -body {
    set folder [bench rows {} {} {} {}]
    write [file join $folder thd_f0.txt] {" index f0_hz" " 0 2e6" " 1 2.1e6"}
    figures $folder
} -returnCodes error -result {thd: thd_f0.txt holds 2 rows, not one}

test f0-column {an f0 file without f0_hz fails} -body {
    set folder [bench column {} {} {} {}]
    write [file join $folder thd_f0.txt] {" index f0" " 0 2e6"}
    figures $folder
} -returnCodes error -result {thd: thd_f0.txt has no column f0_hz}

test missing-run {a missing run file fails} -body {
    set folder [bench missing {} {} {} {}]
    file delete [file join $folder thd_80.txt]
    figures $folder
} -returnCodes error -match glob -result {measure: no data file *thd_80.txt}

test garbled-run {a run file with a value that is no number fails} -body {
    set folder [bench garbled {} {} {} {}]
    set channel [open [file join $folder thd_20.txt] a]
    puts $channel " 1.0e-5 nan 0"
    close $channel
    figures $folder
} -returnCodes error -match glob -result {measure: *thd_20.txt line 4003: 'nan' is not a number}

test missing-column {a run file without apn fails} -body {
    set folder [bench apn {} {} {} {}]
    write [file join $folder thd_80.txt] {" time app" " 0 0" " 1e-9 1"}
    figures $folder
} -returnCodes error -result {thd: thd_80.txt has no column apn}

test few-samples {20 samples a period are too few for 10 harmonics} -body {
    set folder [bench few {} {} {} {}]
    run $folder 20 2e6 {} {} 20 20
    figures $folder
} -returnCodes error -result {thd: thd_20.txt app: 200 samples are too few for 10 harmonics over 10 periods}

test short-run {a run of 8 periods is shorter than the 10 measured} -body {
    set folder [bench short {} {} {} {}]
    run $folder 80 2e6 {} {} 8
    figures $folder
} -returnCodes error -result {thd: thd_80.txt app: the run is shorter than 10 periods}

test uneven-step {a run that was not linearized fails} -body {
    set folder [bench uneven {} {} {} {}]
    set path [file join $folder thd_20.txt]
    set lines [split [string trim [viewFile $path]] \n]
    write $path [lreplace $lines 100 100 [regsub {^ \S+} [lindex $lines 100] { 2.4825000000e-07}]]
    figures $folder
} -returnCodes error -result {thd: thd_20.txt: uneven time step near 2.4825000000e-07 s}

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

test post-whole {the post script prints the five figures} {
    lassign [post [bench post-whole {2 0.01} {} {} {3 0.02}]] status output errors
    list $status $output $errors
} [list 0 [join {{app20_pct = 1.0000} {apn20_pct = 0.0000} {app80_pct = 0.0000} {apn80_pct = 2.0000} {thd_f0_hz = 2000000.0}} \n] {}]

test post-failed {a failed run prints no figure, not even those of the good run, and one line} {
    set folder [bench post-failed {2 0.01} {} {} {}]
    run $folder 80 2e6 {} {} 8
    lassign [post $folder] status output errors
    list $status $output $errors
} {1 {} {thd: thd_80.txt app: the run is shorter than 10 periods}}

test post-missing {a missing f0 file prints no figure} {
    set folder [bench post-missing {} {} {} {}]
    file delete [file join $folder thd_f0.txt]
    lassign [post $folder] status output errors
    list $status $output [string match {thd: no data file *thd_f0.txt} $errors]
} {1 {} 1}

cleanupTests
