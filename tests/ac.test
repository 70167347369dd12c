package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::ac

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Measured f0 of codes 0..15: first at code 0, then each step in turn
proc tuning {first steps} {
    set result [list $first]
    foreach step $steps {
        lappend result [expr {[lindex $result end] * $step}]
    }
    return $result
}

set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# 0.8 MHz at code 0 and 12% a step, so code 8 sits near 2 MHz
set plain [tuning 0.8e6 [lrepeat 15 1.12]]

# Log sweep at density points a decade through anchor, from start to stop,
# ending on stop as ngspice's does
proc sweep {anchor start stop density} {
    set first [expr {int(ceil(log10($start / $anchor) * $density - 1e-9))}]
    set last [expr {int(floor(log10($stop / $anchor) * $density + 1e-9))}]
    set result {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend result [expr {$anchor * 10 ** ($index / double($density))}]
    }
    if {[lindex $result end] < $stop * (1 - 1e-9)} {
        lappend result $stop
    }
    return $result
}

# One response file as the ac bench writes it, AP+ = (s/w0 - 1)/(s/w0 + 1)
# and AP- its negative, with options to bend it:
#   anchor      a frequency the sweep passes through exactly (default f0)
#   app_db      gain of AP+ in dB, apn_db that of AP-
#   edge_db     gain added to both outputs beyond a factor 15 from anchor
#   hf_db       gain added to AP+ above 30 MHz, hf_apn_db to AP-
#   swap        AP+ and AP- exchanged
#   apn_sign    -1 for an AP- equal to AP+
#   lowpass     AP+ = -1/(1 + s/w0), whose phase only tends to 90 deg
#   rx, pole    vin = rx/(1 + j f/pole), pole 0 for a flat rx
proc response {folder code f0 args} {
    set options [dict merge {anchor {} app_db 0 apn_db 0 edge_db 0 hf_db 0 hf_apn_db 0 swap 0 apn_sign 1
        lowpass 0 rx 1000 pole 0 start 1e4 stop 1e9 density 100} $args]
    dict with options {}
    if {$anchor eq ""} {
        set anchor $f0
    }
    set lines [list " frequency app_re app_im apn_re apn_im vin_re vin_im"]
    foreach frequency [sweep $anchor $start $stop $density] {
        set x [expr {$frequency / $f0}]
        if {$lowpass} {
            set re [expr {-1.0 / (1 + $x * $x)}]
            set im [expr {$x / (1 + $x * $x)}]
        } else {
            set re [expr {($x * $x - 1) / ($x * $x + 1)}]
            set im [expr {2 * $x / ($x * $x + 1)}]
        }
        set edge [expr {$frequency < $anchor / 15 || $frequency > $anchor * 15 ? $edge_db : 0}]
        set high [expr {$frequency > 30e6}]
        set app [expr {10 ** (($app_db + $edge + $high * $hf_db) / 20.0)}]
        set apn [expr {-$apn_sign * 10 ** (($apn_db + $edge + $high * $hf_apn_db) / 20.0)}]
        set parts [list [expr {$app * $re}] [expr {$app * $im}] [expr {$apn * $re}] [expr {$apn * $im}]]
        if {$swap} {
            set parts [concat [lrange $parts 2 3] [lrange $parts 0 1]]
        }
        set y [expr {$pole > 0 ? $frequency / $pole : 0.0}]
        lappend parts [expr {$rx / (1 + $y * $y)}] [expr {-$rx * $y / (1 + $y * $y)}]
        lappend lines [format " %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $frequency {*}$parts]
    }
    set channel [open [file join $folder ac_$code.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# A prediction file for corner tt with the given f0 of codes 0..15
proc prediction {folder predicted} {
    global codes
    set lines [list "# f0 predicted by the sizing model" corner,code,f0_hz,io2_a]
    foreach frequency $predicted code $codes {
        lappend lines [format "tt,%d,%.12e,%.3e" $code $frequency [expr {1e-6 * (1 + $code)}]]
    }
    set path [file join $folder prediction.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A bench folder: every code at its measured f0 with the sweep anchored at
# its predicted f0, and the options on code 8 only, or with by_code set, the
# options of each code in a dict from code to options
proc bench {name measured {predicted {}} {nominal {}} {by_code {}}} {
    global codes
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    if {$predicted eq ""} {
        set predicted $measured
    }
    if {$by_code eq ""} {
        set by_code [dict create 8 $nominal]
    }
    foreach f0 $measured anchor $predicted code $codes {
        response $folder $code $f0 anchor $anchor {*}[expr {[dict exists $by_code $code] ? [dict get $by_code $code] : {}}]
    }
    prediction $folder $predicted
    return $folder
}

# Figures of a bench folder, as a dict
proc figures {folder {corner tt}} {
    set result [dict create]
    foreach line [wigwag::ac::report $folder [file join $folder prediction.csv] $corner] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

# The predicted f0 of code 8 that puts the AP+ phase there at degrees
proc offset {f0 degrees} {
    set pi [expr {acos(-1)}]
    return [expr {$f0 * tan((180.0 - $degrees) / 2 * $pi / 180)}]
}

# Predictions equal to the measured f0 but for code 8
proc nominal {measured f0} {
    return [lreplace $measured 8 8 $f0]
}

test ideal {the exact allpass reads +90 and -90 deg and 0 dB at f0 and every f0 as written} {
    set result [figures [bench ideal $plain]]
    set matches [lmap code {0 8 15} {near [dict get $result f0_hz_$code] [lindex $plain $code] 0.5}]
    list {*}$matches [dict get $result phase_app_deg] [dict get $result phase_apn_deg] \
        [near [dict get $result gain_app_dev_db] 0 1e-4] [near [dict get $result gain_apn_dev_db] 0 1e-4] \
        [near [dict get $result f0_error_max_pct] 0 1e-3] [dict get $result rx1_ohm]
} {1 1 1 90.000 -90.000 1 1 1 1000.00}

set f0 [lindex $plain 8]
foreach degrees {96.1 95.9 84.1 83.9} {
    test phase-$degrees "a predicted f0 off so that AP+ reads $degrees deg there" {
        set result [figures [bench phase-$degrees $plain [nominal $plain [offset $f0 $degrees]]]]
        list [near [dict get $result phase_app_deg] $degrees 0.002] \
            [near [dict get $result phase_apn_deg] [expr {$degrees - 180}] 0.002]
    } {1 1}
}

test phase-bounds {96.1 deg lands above the 96 deg bound and 83.9 deg below 84} {
    set high [figures [bench bound-high $plain [nominal $plain [offset $f0 96.1]]]]
    set low [figures [bench bound-low $plain [nominal $plain [offset $f0 83.9]]]]
    list [expr {[dict get $high phase_app_deg] > 96}] [expr {[dict get $high phase_apn_deg] > -84}] \
        [expr {[dict get $low phase_app_deg] < 84}] [expr {[dict get $low phase_apn_deg] < -96}]
} {1 1 1 1}

test swapped {AP+ and AP- swapped fail and the message says so} -body {
    figures [bench swapped $plain {} {swap 1}]
} -returnCodes error -match glob -result {ac: ac_8.txt: AP+ starts with real part *, not negative, so AP+ and AP- are swapped*}

test inverted-apn {an AP- that follows AP+ fails} -body {
    figures [bench inverted $plain {} {apn_sign -1}]
} -returnCodes error -match glob -result {ac: ac_8.txt: AP- starts with real part *, not positive*AP- is inverted}

test gain-just-past {gains 0.501 dB and -0.499 dB read as their sizes, and the other way round} {
    set one [figures [bench gain-one $plain {} {app_db 0.501 apn_db -0.499}]]
    set two [figures [bench gain-two $plain {} {app_db -0.499 apn_db 0.501}]]
    list [dict get $one gain_app_dev_db] [dict get $one gain_apn_dev_db] [dict get $two gain_app_dev_db] [dict get $two gain_apn_dev_db]
} {0.5010 0.4990 0.4990 0.5010}

test loss-just-past {a loss of 0.501 dB reads past the 0.5 dB bound, not under it as a negative number} {
    set result [figures [bench loss $plain {} {app_db -0.501 apn_db -0.501}]]
    list [dict get $result gain_app_dev_db] [dict get $result gain_apn_dev_db]
} {0.5010 0.5010}

test gain-band {a gain of 3 dB beyond a factor 15 from f0 lies outside f0/10 to 10*f0 and does not count} {
    set result [figures [bench gain-band $plain {} {edge_db 3 app_db 0.2}]]
    list [dict get $result gain_app_dev_db] [near [dict get $result gain_apn_dev_db] 0 1e-4]
} {0.2000 1}

test error-order {the largest prediction error is found on the first code and on the last} {
    set first [lmap f0 $plain error {-0.12 0.01 0.01 0.01 0.01 0.01 0.01 0.09 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.03} {
        expr {$f0 * (1 + $error)}
    }]
    set last [lmap f0 $plain error {0.03 0.01 0.01 0.01 0.01 0.01 0.01 -0.09 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.12} {
        expr {$f0 * (1 + $error)}
    }]
    list [dict get [figures [bench error-first $plain $first]] f0_error_max_pct] \
        [dict get [figures [bench error-last $plain $last]] f0_error_max_pct]
} {12.000 12.000}

# 1.12^14 * 1.05 = 5.1315 and 1.12^14 * 0.98 = 4.7894
test steps {the smallest step is found on the first and on the last step, and a falling step reads below 1} {
    set first [figures [bench step-first [tuning 0.8e6 [concat 1.05 [lrepeat 14 1.12]]]]]
    set last [figures [bench step-last [tuning 0.8e6 [concat [lrepeat 14 1.12] 1.05]]]]
    set falling [figures [bench step-falling [tuning 0.8e6 [concat [lrepeat 7 1.12] 0.98 [lrepeat 7 1.12]]]]]
    list [dict get $first f0_step_min] [dict get $first f0_ratio] [dict get $last f0_step_min] [dict get $last f0_ratio] \
        [dict get $falling f0_step_min] [dict get $falling f0_ratio]
} {1.0500 5.1315 1.0500 5.1315 0.9800 4.7894}

test nominal-ratio {f0_nominal_hz is code 8 and f0_ratio is 1.12^15 = 5.4736} {
    set result [figures [bench nominal $plain]]
    list [near [dict get $result f0_nominal_hz] [expr {0.8e6 * 1.12 ** 8}] 0.5] [dict get $result f0_ratio]
} {1 5.4736}

# vin = 25 kohm with a pole at 1 MHz, read at 220 kHz: 25000/sqrt(1 + 0.22^2)
test rx1 {rx1_ohm is |vin| at a tenth of the predicted f0 of code 8} {
    set result [figures [bench rx1 $plain [nominal $plain 2.2e6] {rx 25e3 pole 1e6}]]
    near [dict get $result rx1_ohm] 24416.11 0.05
} 1

test missing-corner {a corner missing from the prediction fails} -body {
    figures [bench corner $plain] fast_hot
} -returnCodes error -match glob -result {prediction: *prediction.csv has no rows for corner fast_hot}

test no-crossing {an AP+ whose phase never reaches 90 deg fails} -body {
    set folder [bench crossing $plain]
    response $folder 3 [lindex $plain 3] lowpass 1
    figures $folder
} -returnCodes error -result {ac: ac_3.txt: the AP+ phase never crosses 90 deg}

test short-sweep {a sweep of code 8 that stops below ten times its f0 fails} -body {
    figures [bench short $plain {} {stop 15e6}]
} -returnCodes error -match glob -result {ac: ac_8.txt covers * Hz, not 1.981e+05 to 1.981e+07 Hz around the predicted f0}

test coarse-sweep {a sweep of 5 points a decade is too coarse} -body {
    figures [bench coarse $plain {} {density 5}]
} -returnCodes error -match glob -result {ac: ac_8.txt has 11 points from * Hz, fewer than 20}

test missing-column {a file without vin_im fails} -body {
    set folder [bench column $plain]
    set channel [open [file join $folder ac_15.txt] w]
    puts $channel " frequency app_re app_im apn_re apn_im vin_re\n 1e4 -1 0 1 0 1000\n 1e8 1 0 -1 0 1000"
    close $channel
    figures $folder
} -returnCodes error -result {ac: ac_15.txt has no column vin_im}

# Every code about its own f0

test codes-first-last {the largest deviation over codes is found on code 0 and on code 15, with its sign and code} {
    set first [figures [bench codes-first $plain {} {} {0 {app_db -0.6} 7 {apn_db 0.3} 15 {app_db 0.55}}]]
    set last [figures [bench codes-last $plain {} {} {0 {app_db 0.55} 7 {apn_db 0.3} 15 {app_db -0.6}}]]
    list [dict get $first gain_codes_db] [dict get $first gain_codes_signed_db] [dict get $first gain_codes_code] \
        [dict get $last gain_codes_db] [dict get $last gain_codes_signed_db] [dict get $last gain_codes_code] \
        [dict get $first gain_app_dev_db_0] [dict get $first gain_apn_dev_db_7] [dict get $last gain_app_dev_db_15]
} {0.6000 -0.6000 0 0.6000 -0.6000 15 -0.6000 0.3000 -0.6000}

test codes-outputs {the largest deviation is found on AP+ and on AP-} {
    set app [figures [bench codes-app $plain {} {} {4 {app_db 0.42 apn_db 0.41}}]]
    set apn [figures [bench codes-apn $plain {} {} {4 {app_db 0.41 apn_db 0.42}}]]
    list [dict get $app gain_codes_db] [dict get $app gain_codes_apn] [dict get $apn gain_codes_db] [dict get $apn gain_codes_apn]
} {0.4200 0 0.4200 1}

test codes-just-past {deviations of +0.501 dB and -0.501 dB on one code read past the 0.5 dB bound} {
    set rise [figures [bench codes-rise $plain {} {} {3 {app_db 0.501 apn_db 0.501}}]]
    set loss [figures [bench codes-loss $plain {} {} {12 {app_db -0.501 apn_db -0.501}}]]
    list [dict get $rise gain_codes_db] [dict get $rise gain_codes_code] [dict get $loss gain_codes_db] [dict get $loss gain_codes_code]
} {0.5010 3 0.5010 12}

# Measured 1.6 times the predicted f0, the band reaches 16 times the
# prediction and takes in the 0.3 dB added beyond 15 times it.
test codes-own-f0 {each code is read about its own measured f0, not the predicted one} {
    set measured [lreplace $plain 5 5 [expr {1.6 * [lindex $plain 5]}]]
    set result [figures [bench codes-own $measured $plain {} {5 {edge_db 0.3}}]]
    list [dict get $result gain_app_dev_db_5] [dict get $result gain_codes_code]
} {0.3000 5}

# The response above the band

test hf-order {the largest response above 30 MHz is found on code 0 AP+ and on code 15 AP-} {
    set first [figures [bench hf-first $plain {} {} {0 {hf_db 2.0} 8 {hf_apn_db 1.0} 15 {hf_apn_db 1.5}}]]
    set last [figures [bench hf-last $plain {} {} {0 {hf_db 1.5} 8 {hf_db 1.0} 15 {hf_apn_db 2.0}}]]
    list [dict get $first hf_peak_db] [dict get $first hf_app_db_0] [dict get $first hf_apn_db_15] \
        [dict get $last hf_peak_db] [dict get $last hf_apn_db_15] [dict get $last hf_app_db_8]
} {2.0000 2.0000 1.5000 2.0000 2.0000 1.0000}

test hf-other-codes {a rise above 30 MHz on a code other than 0, 8 and 15 is not read there} {
    set result [figures [bench hf-other $plain {} {} {4 {hf_db 3.0}}]]
    dict get $result hf_peak_db
} 0.0000

test hf-short {a sweep of code 15 that stops at 100 MHz fails, one of code 4 does not} -body {
    figures [bench hf-short-4 $plain {} {} {4 {stop 1e8}}]
    figures [bench hf-short-15 $plain {} {} {15 {stop 1e8}}]
} -returnCodes error -match glob -result {ac: ac_15.txt covers * to 1*e+08 Hz, not 30e6 to 1e9}

# Case tables of tests/cases/core_hf: a list of dicts, one a row, after a
# header that must be exactly columns
proc case_rows {name columns} {
    global root
    set path [file join $root tests cases core_hf $name]
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*(#|$)}]
    close $channel
    if {[split [lindex $lines 0] \t] ne $columns} {
        error "$name: header is not '[join $columns {, }]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line \t]
        if {[llength $values] != [llength $columns]} {
            error "$name: '$line' has [llength $values] cells for [llength $columns] columns"
        }
        set row {}
        foreach column $columns value $values {
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# Peak cases by name, each with its expected peak and its rises as bench
# options by code
set peak_cases [dict create]
foreach row [case_rows peaks.tsv {case code output added_db peak_db}] {
    dict with row {}
    set option [expr {$output eq "app" ? "hf_db" : "hf_apn_db"}]
    if {[dict exists $peak_cases $case] && [dict get $peak_cases $case peak] ne $peak_db} {
        error "peaks.tsv: case $case gives two peaks"
    }
    dict set peak_cases $case peak $peak_db
    dict set peak_cases $case rises $code $option $added_db
}

# Figures of a peak case, built once
proc peak_figures {case} {
    global plain peak_cases peak_results
    if {![info exists peak_results($case)]} {
        set peak_results($case) [figures [bench $case $plain {} {} [dict get $peak_cases $case rises]]]
    }
    return $peak_results($case)
}

dict for {case expected} $peak_cases {
    test hf-$case "every AP+ and AP- figure of codes 0, 8 and 15 and the peak of $case as tabled" {
        set result [peak_figures $case]
        set rises [dict get $expected rises]
        set wrong {}
        foreach code $::wigwag::hf::codes {
            foreach output {app apn} option {hf_db hf_apn_db} {
                set want [format %.4f [expr {[dict exists $rises $code $option] ? [dict get $rises $code $option] : 0}]]
                if {[dict get $result hf_${output}_db_$code] ne $want} {
                    lappend wrong "hf_${output}_db_$code reads [dict get $result hf_${output}_db_$code], not $want"
                }
            }
        }
        if {[dict get $result hf_peak_db] ne [dict get $expected peak]} {
            lappend wrong "hf_peak_db reads [dict get $result hf_peak_db], not [dict get $expected peak]"
        }
        join $wrong {; }
    } {}
}

# One named row of a signoff file as {figure min max}, none for a field it
# lacks
proc spec_row {path name} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == sys.argv[2]]
if len(rows) != 1:
    sys.exit(f"{sys.argv[1]} has {len(rows)} rows named {sys.argv[2]}")
print(rows[0].get("figure", "none"), rows[0].get("min", "none"), rows[0].get("max", "none"))
}
    return [exec python3 -c $script $path $name]
}

test hf-limit {core_hf_peak bounds ac.hf_peak_db by a max alone, so 1.01 dB reads past it and 0.99 dB under it} {
    lassign [spec_row [file join $root signoff phaser.toml] core_hf_peak] figure low high
    set wrong {}
    if {$figure ne "ac.hf_peak_db" || $low ne "none" || ![::wigwag::finite $high]} {
        lappend wrong "the row reads figure $figure, min $low, max $high"
    } else {
        foreach case {past-limit under-limit} past {1 0} {
            set peak [dict get [peak_figures $case] hf_peak_db]
            if {($peak > $high) != $past} {
                lappend wrong "$case reads $peak against a max of $high"
            }
        }
    }
    join $wrong {; }
} {}

# The post script as signoff runs it: exit code, output and error output
proc post {folder args} {
    global root
    set status 0
    set output [file join $folder post.out]
    set errors [file join $folder post.err]
    if {[catch {exec tclsh [file join $root wigwag ac.tcl] {*}$args $folder > $output 2> $errors}]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]]
}

# A bench folder with one response file rewritten by script, which takes
# the file's text and returns the new text
proc spoilt {name code script} {
    global plain
    set folder [bench $name $plain]
    set path [file join $folder ac_$code.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $script] $text]
    close $channel
    return $folder
}

set env(SIGNOFF_CORNER) tt
foreach {name code script pattern} {
    empty 0 {return ""} {ac: *ac_0.txt holds no data}
    garbled 8 {regsub {(\n \S+ \S+ )\S+} $text {\1-1.2.3e-4}} {ac: *ac_8.txt line 2: '-1.2.3e-4' is not a number}
    truncated 8 {
        set lines [split $text \n]
        set cut [join [lrange [lindex $lines 199] 0 2]]
        join [concat [lrange $lines 0 198] [list $cut]] \n
    } {ac: *ac_8.txt line 200 has 3 values for 7 columns}
    cut 12 {join [lrange [split $text \n] 0 250] \n} {ac: ac_12.txt covers * Hz, not * Hz around the predicted f0}
} {
    test post-$name "a $name response file prints no figure and exits 1 with one line" {
        set folder [spoilt $name $code $script]
        lassign [post $folder --prediction [file join $folder prediction.csv]] status output errors
        list $status $output [llength [split $errors \n]] [string match $pattern $errors]
    } {1 {} 1 1}
}

test post-missing {a missing response file prints no figure and exits 1} {
    set folder [bench post-missing $plain]
    file delete [file join $folder ac_5.txt]
    lassign [post $folder --prediction [file join $folder prediction.csv]] status output errors
    list $status $output [string match {ac: no data file *ac_5.txt} $errors]
} {1 {} 1}

test post-whole {the post script prints every figure of a good bench} {
    set folder [bench post-whole $plain]
    lassign [post $folder --prediction [file join $folder prediction.csv]] status output errors
    list $status [llength [split $output \n]] [lindex [split $output \n] 0] [lindex [split $output \n] end] $errors
} {0 68 {f0_hz_0 = 800000.0} {hf_peak_db = 0.0000} {}}

test post-defaults {the folder comes from SIGNOFF_DIR and the prediction from design/prediction.csv} {
    set folder [bench post-defaults $plain]
    file mkdir [file join $folder design]
    file rename [file join $folder prediction.csv] [file join $folder design prediction.csv]
    set status [catch {exec sh -c {cd "$1" && SIGNOFF_DIR="$1" tclsh "$2" 2>&1} sh $folder [file join $root wigwag ac.tcl]} output]
    list $status [regexp {^f0_hz_8 = (\S+)$} [lindex [split $output \n] 8] -> value] [near $value [lindex $plain 8] 0.5]
} {0 1 1}

test post-corner {a missing SIGNOFF_CORNER stops the post script} {
    set folder [bench post-corner $plain]
    unset env(SIGNOFF_CORNER)
    lassign [post $folder --prediction [file join $folder prediction.csv]] status output errors
    set env(SIGNOFF_CORNER) tt
    list $status $output $errors
} {2 {} {ac: set SIGNOFF_CORNER to the corner of the run}}

# Response files of codes 0, 8 and 15 that cannot be read above 30 MHz. The
# short sweeps tune from 0.4 MHz, so code 15 still reaches ten times its f0
# by 25 MHz and only the reading above 30 MHz can refuse it.
proc hf_fault {name code fault} {
    global plain
    switch -- $fault {
        stop {
            return [bench $name [tuning 0.4e6 [lrepeat 15 1.12]] {} {} [dict create $code {stop 25e6}]]
        }
        missing {
            set folder [bench $name $plain]
            file delete [file join $folder ac_$code.txt]
            return $folder
        }
        cell {
            return [spoilt $name $code {regsub {(\n \S+ )\S+(( \S+){5}\n?)$} $text {\1nan\2}}]
        }
        cut {
            return [spoilt $name $code {regsub {(\n( \S+){3})( \S+){4}(\n?)$} $text {\1\4}}]
        }
    }
    error "no fault '$fault'"
}

proc line_count {text} {
    return [expr {$text eq "" ? 0 : [llength [split $text \n]]}]
}

foreach row [case_rows failures.tsv {case code fault error}] {
    dict with row {}
    test post-hf-$case "a $fault response file of code $code prints no figure and exits 1 with one line" -body {
        set folder [hf_fault hf-$case $code $fault]
        lassign [post $folder --prediction [file join $folder prediction.csv]] status output errors
        format "exit %s, %d lines out, %d lines err: %s" $status [line_count $output] [line_count $errors] $errors
    } -match glob -result "exit 1, 0 lines out, 1 lines err: $error"
}

# Cross-check on ngspice's own files: a lattice of two RC halves, v(h) - v(l)
# = (sRC - 1)/(sRC + 1), buffered from node iin where 1 A AC meets 12 kohm.
# Its f0 is 1/(2 pi R C) with R = 1 kohm, C stepped 12% a code. Code 3 has
# the resistor of its low half at 2 kohm, which moves its f0 and leaves a dip
# of about 0.5 dB; the formula below gives both, as {f0 dip}.
proc lattice_dip {r c low} {
    set pi [expr {acos(-1)}]
    set points {}
    for {set index -3000} {$index <= 3000} {incr index} {
        set w [expr {10 ** ($index / 1000.0) / ($r * $c)}]
        set x [expr {$w * $r * $c}]
        set y [expr {$w * $low * $c}]
        set re [expr {$x * $x / (1 + $x * $x) - 1.0 / (1 + $y * $y)}]
        set im [expr {$x / (1 + $x * $x) + $y / (1 + $y * $y)}]
        lappend points [expr {$w / (2 * $pi)}] [expr {atan2($im, $re) * 180 / $pi}] [expr {20 * log10(hypot($re, $im))}]
    }
    foreach {f phase gain} $points {
        if {$phase <= 90} {
            set f0 $f
            break
        }
    }
    set worst 0.0
    foreach {f phase gain} $points {
        if {$f >= $f0 / 10 && $f <= $f0 * 10 && abs($gain) > abs($worst)} {
            set worst $gain
        }
    }
    return [list $f0 $worst]
}

test ngspice-allpass {ac.tcl reads f0 from ngspice within 0.5% of 1/(2 pi R C), +90/-90 deg there and rx1 = 12 kohm} {
    set folder [makeDirectory spice]
    set pi [expr {acos(-1)}]
    set formula {}
    set control {}
    for {set code 0} {$code < 16} {incr code} {
        set capacitance [format %.6e [expr {79.577e-12 * 1.12 ** (8 - $code)}]]
        lappend formula [expr {1.0 / (2 * $pi * 1e3 * $capacitance)}]
        lappend control "alter c1 = $capacitance" "alter c2 = $capacitance" \
            "alter r3 = [expr {$code == 3 ? 2000 : 1000}]" "ac dec 100 10k 1g" \
            "let app_re = real((v(h) - v(l)) / 12e3)" "let app_im = imag((v(h) - v(l)) / 12e3)" \
            "let apn_re = -app_re" "let apn_im = -app_im" "let vin_re = real(v(iin))" "let vin_im = imag(v(iin))" \
            "wrdata ac_$code.txt app_re app_im apn_re apn_im vin_re vin_im"
    }
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join [list "* allpass cross-check" "iin 0 iin dc 0 ac 1" "r1 iin 0 12k" "e1 drive 0 iin 0 1" \
        "c1 drive h 1p" "r2 h 0 1k" "r3 drive l 1k" "c2 l 0 1p" \
        .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" {*}$control .endc .end] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    exec sh -c {cd "$1" && ngspice -b deck.cir > run.log 2>&1} sh $folder
    lassign [lattice_dip 1e3 [expr {79.577e-12 * 1.12 ** 5}] 2000] f0_3 dip
    prediction $folder [lreplace $formula 3 3 $f0_3]
    set result [figures $folder]
    list [expr {[dict get $result f0_error_max_pct] < 0.5}] \
        [near [dict get $result f0_nominal_hz] [lindex $formula 8] [expr {0.005 * [lindex $formula 8]}]] \
        [near [dict get $result phase_app_deg] 90 0.5] [near [dict get $result phase_apn_deg] -90 0.5] \
        [near [dict get $result gain_app_dev_db] 0 0.01] [near [dict get $result rx1_ohm] 12000 1] \
        [near [dict get $result gain_app_dev_db_3] $dip 0.01] \
        [dict get $result gain_codes_code] [expr {[dict get $result gain_app_dev_db_3] < -0.5}] \
        [near [dict get $result hf_peak_db] 0 0.01]
} {1 1 1 1 1 1 1 3 1 1}

cleanupTests
