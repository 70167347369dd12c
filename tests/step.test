package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::step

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

# The step file as the bench writes it, an index scale and one row
proc setting {folder f0 step start} {
    write [file join $folder step_info.txt] \
        [list " index f0_hz step_a start_s" [format " 0.0000000000e+00 %.10e %.10e %.10e" $f0 $step $start]]
}

# The outputs after a step of step at start, sampled 400 times a period of f0
# up to start + periods/f0. Each output settles as the allpass does, from
# +step to -step for AP+ and the other way for AP-, and carries a ripple at
# f0 of the given peak-to-peak share of the step. A spike of 2% of the step
# may be put on AP+ at a time given in periods after the step.
proc response {folder f0 step start app apn {periods 20} {spike {}}} {
    set pi [expr {acos(-1)}]
    set size 400
    set interval [expr {1.0 / $f0 / $size}]
    set lines [list " time app apn"]
    set last [expr {int(round(($start + $periods / $f0) / $interval))}]
    for {set index 0} {$index <= $last} {incr index} {
        set time [expr {$index * $interval}]
        set after [expr {$time - $start}]
        set values {}
        foreach share [list $app $apn] sign {1 -1} {
            if {$after < 0} {
                lappend values [expr {1e-6 * $sign}]
                continue
            }
            set settle [expr {$sign * $step * (2 * exp(-2 * $pi * $f0 * $after) - 1)}]
            set ripple [expr {0.5 * $share * abs($step) * sin(2 * $pi * $f0 * $after)}]
            lappend values [expr {1e-6 * $sign + $settle + $ripple}]
        }
        if {$spike ne "" && abs($after * $f0 - $spike) < 0.5 / $size} {
            lset values 0 [expr {[lindex $values 0] + 0.02 * abs($step)}]
        }
        lappend lines [format " %.12e %.12e %.12e" $time {*}$values]
    }
    write [file join $folder step.txt] $lines
}

# A bench folder: a 20 uA step at 1 us, f0 of 2 MHz
proc bench {name app apn args} {
    set folder [folder $name]
    setting $folder 2e6 20e-6 1e-6
    response $folder 2e6 20e-6 1e-6 $app $apn {*}$args
    return $folder
}

# Figures of a folder, as a dict
proc figures {folder} {
    set result [dict create]
    foreach line [wigwag::step::report $folder] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

test known {ripples of 0.5% and 0.3% read as such, and the larger is the residual} {
    figures [bench known 0.005 0.003]
} {residual_pct 0.5000 residual_app_pct 0.5000 residual_apn_pct 0.3000}

test just-past {1.01% reads above the 1% bound and 0.99% below it, on either output} {
    list [figures [bench past-app 0.0101 0.0099]] [figures [bench past-apn 0.0099 0.0101]]
} {{residual_pct 1.0100 residual_app_pct 1.0100 residual_apn_pct 0.9900} {residual_pct 1.0100 residual_app_pct 0.9900 residual_apn_pct 1.0100}}

test falling-step {a falling step is taken by its size} {
    set folder [folder falling]
    setting $folder 2e6 -20e-6 1e-6
    response $folder 2e6 -20e-6 1e-6 0.004 0.002
    figures $folder
} {residual_pct 0.4000 residual_app_pct 0.4000 residual_apn_pct 0.2000}

test window-start {a spike 4.5 periods before the end lies outside the last fifth, one 3.5 periods before inside} {
    set outside [figures [bench outside 0.001 0.001 20 15.5]]
    set inside [figures [bench inside 0.001 0.001 20 16.5]]
    list [dict get $outside residual_app_pct] [dict get $inside residual_app_pct]
} {0.1000 2.0500}

test other-f0 {the window follows the f0 of step_info.txt} {
    set folder [folder other]
    setting $folder 0.8e6 10e-6 2e-6
    response $folder 0.8e6 10e-6 2e-6 0.002 0.006
    figures $folder
} {residual_pct 0.6000 residual_app_pct 0.2000 residual_apn_pct 0.6000}

test end-near {a run that ends within 1% of the window past start_s + 20/f0 is accepted} {
    dict get [figures [bench near 0.005 0.003 20.1]] residual_pct
} 0.5000

foreach periods {18 20.3} {
    test end-$periods "a run that ends $periods/f0 after the step fails" -body {
        figures [bench end-$periods 0.005 0.003 $periods]
    } -returnCodes error -match glob -result {step: step.txt ends at * s, not at start_s + 20/f0 = 1.1e-05 s}
}

test zero-step {a step of zero fails} -body {
    set folder [bench zero 0.005 0.003]
    setting $folder 2e6 0 1e-6
    figures $folder
} -returnCodes error -result {step: step_info.txt gives a step of zero}

test zero-f0 {an f0 of zero fails} -body {
    set folder [bench f0 0.005 0.003]
    setting $folder 0 20e-6 1e-6
    figures $folder
} -returnCodes error -match glob -result {step: step_info.txt gives f0 = * Hz, not a positive frequency}

test info-rows {a step_info.txt of two rows fails} -body {
    set folder [bench rows 0.005 0.003]
    write [file join $folder step_info.txt] {" index f0_hz step_a start_s" " 0 2e6 2e-5 1e-6" " 1 2e6 2e-5 1e-6"}
    figures $folder
} -returnCodes error -result {step: step_info.txt holds 2 rows, not one}

test info-column {a step_info.txt without start_s fails} -body {
    set folder [bench column 0.005 0.003]
    write [file join $folder step_info.txt] {" f0_hz step_a" " 2e6 2e-5"}
    figures $folder
} -returnCodes error -result {step: step_info.txt has no column start_s}

test info-garbled {a garbled step_info.txt fails} -body {
    set folder [bench garbled 0.005 0.003]
    write [file join $folder step_info.txt] {" index f0_hz step_a start_s" " 0 2e6 2e-5u 1e-6"}
    figures $folder
} -returnCodes error -match glob -result {measure: *step_info.txt line 2: '2e-5u' is not a number}

test missing-run {a missing step.txt fails} -body {
    set folder [bench missing 0.005 0.003]
    file delete [file join $folder step.txt]
    figures $folder
} -returnCodes error -match glob -result {measure: no data file *step.txt}

test truncated-run {a step.txt cut in the middle of a line fails} -body {
    set folder [bench truncated 0.005 0.003]
    set path [file join $folder step.txt]
    set text [viewFile $path]
    write $path [list [string range $text 0 [expr {[string last " " $text] - 1}]]]
    figures $folder
} -returnCodes error -match glob -result {measure: *step.txt line 8802 has 2 values for 3 columns}

# The post script as signoff runs it: exit code, output and error output
proc post {folder} {
    global root
    set status 0
    set output [file join $folder post.out]
    set errors [file join $folder post.err]
    if {[catch {exec tclsh [file join $root wigwag step.tcl] $folder > $output 2> $errors}]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]]
}

test post-whole {the post script prints the three figures} {
    lassign [post [bench post-whole 0.005 0.003]] status output errors
    list $status $output $errors
} [list 0 [join {{residual_pct = 0.5000} {residual_app_pct = 0.5000} {residual_apn_pct = 0.3000}} \n] {}]

test post-failed {a failed run prints no figure and one line} {
    set folder [bench post-failed 0.005 0.003]
    setting $folder 2e6 0 1e-6
    lassign [post $folder] status output errors
    list $status $output $errors
} {1 {} {step: step_info.txt gives a step of zero}}

cleanupTests
