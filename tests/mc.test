package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::mc

set cases [file join $root tests cases mc]
set predicted [file join $cases prediction.csv]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Log sweep at density points a decade through anchor, from start to stop
proc sweep {anchor start stop density} {
    set first [expr {int(ceil(log10($start / $anchor) * $density - 1e-9))}]
    set last [expr {int(floor(log10($stop / $anchor) * $density + 1e-9))}]
    set result {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend result [expr {$anchor * 10 ** ($index / double($density))}]
    }
    return $result
}

# A folder holding one mc.txt as the bench writes it. Each output is
# (s/z - 1)/(s/p + 1) with z = f0/bend and p = f0*bend, scaled to read dB at
# f0, and AP- is the negative of its own curve. Bend 1 is the exact allpass.
# A bent output still crosses 90 deg at f0, and its gain in dB is odd about
# f0, so it reads dB - s at f0/10 and dB + s at 10 f0.
#   anchor        a frequency the sweep passes through exactly (default f0)
#   app, apn      {bend dB} of each output
#   apn_f0        f0 of AP- alone (default f0)
#   bump          {low high dB}, dB added to both outputs strictly inside
#   swap          AP+ and AP- exchanged
#   app_sign      -1 for an inverted AP+, apn_sign likewise
#   lowpass       AP+ = -1/(1 + s/w0), whose phase only tends to 90 deg, and
#                 AP- its negative
proc sample {name f0 args} {
    set options [dict merge {anchor {} app {1 0} apn {1 0} apn_f0 {} bump {0 0 0} swap 0 app_sign 1 apn_sign 1
        lowpass 0 start 1e4 stop 1e8 density 100} $args]
    dict with options {}
    if {$anchor eq ""} {
        set anchor $f0
    }
    if {$apn_f0 eq ""} {
        set apn_f0 $f0
    }
    lassign $bump bump_low bump_high bump_db
    set lines [list " frequency app_re app_im apn_re apn_im"]
    foreach frequency [sweep $anchor $start $stop $density] {
        set extra [expr {$frequency > $bump_low && $frequency < $bump_high ? $bump_db : 0}]
        set parts {}
        foreach shape [list $app $apn] sign [list $app_sign [expr {-$apn_sign}]] centre [list $f0 $apn_f0] {
            lassign $shape bend db
            set x [expr {$frequency / $centre}]
            set scale [expr {$sign * 10 ** (($db + $extra) / 20.0)}]
            if {$lowpass} {
                lappend parts [expr {-$scale / (1 + $x * $x)}] [expr {$scale * $x / (1 + $x * $x)}]
            } else {
                set scale [expr {$scale / $bend / (1 + $x * $x / ($bend * $bend))}]
                lappend parts [expr {$scale * ($x * $x - 1)}] [expr {$scale * $x * ($bend + 1.0 / $bend)}]
            }
        }
        if {$swap} {
            set parts [concat [lrange $parts 2 3] [lrange $parts 0 1]]
        }
        lappend lines [format " %.12e %.12e %.12e %.12e %.12e" $frequency {*}$parts]
    }
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    set channel [open [file join $folder mc.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Figures of a folder, as a dict
proc figures {folder {corner tt}} {
    global predicted
    set result [dict create]
    foreach line [wigwag::mc::report $folder $predicted $corner] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

# Figures of a folder picked by name
proc pick {result args} {
    return [lmap name $args {dict get $result $name}]
}

# The post script as signoff runs it: exit code, output and error output
proc post {args} {
    global root
    set status 0
    set output [file join [temporaryDirectory] post.out]
    set errors [file join [temporaryDirectory] post.err]
    if {[catch {exec tclsh [file join $root wigwag mc.tcl] {*}$args > $output 2> $errors}]} {
        set status [lindex $::errorCode 2]
    }
    set result [list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]]
    file delete $output $errors
    return $result
}

# ideal allpass
set pi [expr {acos(-1)}]

test ideal {an exact allpass at 1.7 MHz on the bench's own grid, read against a prediction of 2 MHz} {
    set result [figures [sample ideal 1.7e6 anchor 1e4]]
    set phase [expr {180 - 2 * atan(2.0 / 1.7) * 180 / $pi}]
    list [near [dict get $result f0_hz] 1.7e6 1.7e3] \
        [near [dict get $result gain_app_dev_db] 0 1e-4] [near [dict get $result gain_apn_dev_db] 0 1e-4] \
        [near [dict get $result phase_app_deg] $phase 0.05] [near [dict get $result phase_apn_deg] [expr {$phase - 180}] 0.05] \
        {*}[lmap name {app_low_db app_high_db apn_low_db apn_high_db} {near [dict get $result $name] 0 1e-4}]
} {1 1 1 1 1 1 1 1 1}

test ideal-lines {the figure lines come in their order} {
    lmap line [wigwag::mc::report [sample lines 1.7e6] $predicted tt] {lindex $line 0}
} {f0_hz gain_app_dev_db gain_apn_dev_db phase_app_deg phase_apn_deg app_low_db app_high_db apn_low_db apn_high_db}

test f0-app {f0 is read on AP+ when AP- crosses -90 deg elsewhere} {
    near [dict get [figures [sample f0-app 1.7e6 apn_f0 1.5e6]] f0_hz] 1.7e6 1.7e3
} 1

# bent gain
# With bend 1.1, s = 10 log10((1 + 100 * 1.21) / (1 + 100 / 1.21)) - 20 log10(1.1)
# = 0.81136 dB. With bend 1.05, s = 0.41538 dB.
test bend-rise {a rise at 10 f0 larger than the loss at f0/10 reads as the rise} {
    pick [figures [sample rise 1.7e6 app {1.1 0.05} apn {1.1 0.05}]] \
        gain_app_dev_db gain_apn_dev_db app_low_db app_high_db apn_low_db apn_high_db
} {0.8614 0.8614 -0.7614 0.8614 -0.7614 0.8614}

test bend-loss {a loss at f0/10 larger than the rise at 10 f0 reads as the loss, negative} {
    pick [figures [sample loss 1.7e6 app {1.1 -0.05} apn {1.1 -0.05}]] \
        gain_app_dev_db gain_apn_dev_db app_low_db app_high_db apn_low_db apn_high_db
} {-0.8614 -0.8614 -0.8614 0.7614 -0.8614 0.7614}

# dB = +-(0.41538 - 0.501) puts one edge at 0.501 dB and the other at 0.32976 dB
test bend-loss-just-past {a loss of 0.501 dB at f0/10 reads -0.5010} {
    pick [figures [sample loss-past 1.7e6 app {1.05 -0.0856188} apn {1.05 -0.0856188}]] \
        gain_app_dev_db gain_apn_dev_db app_low_db app_high_db
} {-0.5010 -0.5010 -0.5010 0.3298}

test bend-rise-just-past {a rise of 0.501 dB at 10 f0 reads 0.5010} {
    pick [figures [sample rise-past 1.7e6 app {1.05 0.0856188} apn {1.05 0.0856188}]] \
        gain_app_dev_db gain_apn_dev_db app_low_db app_high_db
} {0.5010 0.5010 -0.3298 0.5010}

# With bend 1.2, s = 1.55159 dB
test outputs-apart {AP+ and AP- bent apart read their own figures, either one the worse} {
    set one [figures [sample apart-one 1.7e6 app {1.1 0.05} apn {1.2 -0.05}]]
    set two [figures [sample apart-two 1.7e6 app {1.2 -0.05} apn {1.1 0.05}]]
    concat [pick $one gain_app_dev_db gain_apn_dev_db apn_low_db] [pick $two gain_app_dev_db gain_apn_dev_db app_low_db]
} {0.8614 -1.6016 -1.6016 -1.6016 0.8614 -1.6016}

# band around the measured f0
test band-low {a 1 dB dip between the measured f0/10 and the predicted f0/10 counts} {
    pick [figures [sample band-low 1.7e6 bump {172e3 195e3 -1}]] gain_app_dev_db gain_apn_dev_db
} {-1.0000 -1.0000}

test band-high {a 1 dB rise between the measured 10 f0 and the predicted 10 f0 does not count} {
    set result [figures [sample band-high 1.7e6 bump {17.5e6 19.5e6 1}]]
    list [near [dict get $result gain_app_dev_db] 0 1e-4] [near [dict get $result gain_apn_dev_db] 0 1e-4]
} {1 1}

test band-high-above {with the sample above the prediction, a rise between 20 and 23 MHz counts} {
    pick [figures [sample above-high 2.3e6 bump {20.5e6 22.5e6 1}]] gain_app_dev_db gain_apn_dev_db
} {1.0000 1.0000}

test band-low-above {with the sample above the prediction, a dip between 200 and 230 kHz does not count} {
    set result [figures [sample above-low 2.3e6 bump {205e3 225e3 -1}]]
    list [near [dict get $result gain_app_dev_db] 0 1e-4] [near [dict get $result gain_apn_dev_db] 0 1e-4]
} {1 1}

test density-limit {ten points a decade are enough} {
    near [dict get [figures [sample density 1.7e6 density 10]] f0_hz] 1.7e6 1.7e3
} 1

test density-gap {a sweep with no point from 250 kHz to 1.4 MHz fails, however dense near f0} -body {
    set folder [sample density-gap 1.7e6]
    set path [file join $folder mc.txt]
    set lines [split [string trim [viewFile $path]] \n]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set frequency [lindex $line 0]
        if {$frequency > 2.5e5 && $frequency < 1.4e6} {
            continue
        }
        lappend kept $line
    }
    makeFile [join $kept \n] mc.txt $folder
    wigwag::mc::report $folder $predicted tt
} -returnCodes error -result {mc: mc.txt has no point from 2.457e+05 to 1.414e+06 Hz, a gap wider than 1/10 decade}

# failing inputs
# Each runs as a procedure and as the post script, which must exit 1 with
# one line on stderr. Garbled and column are fixed cases under tests/cases/mc,
# the rest are written by sample with the options given (f0 1.7 MHz unless
# set), and missing and falling are spoilt afterwards.
set env(SIGNOFF_CORNER) tt
foreach {name corner options pattern} {
    missing tt {} {*no data file */mc.txt}
    garbled tt {} {*mc.txt line 3: 'abc' is not a number}
    column tt {} {mc: mc.txt has no column apn_im}
    swapped tt {swap 1} {mc: mc.txt: AP+ starts with a real part that is not negative, so AP+ and AP- are swapped*}
    inverted tt {app_sign -1} {mc: mc.txt: AP+ starts with a real part that is not negative*AP+ is inverted}
    inverted-apn tt {apn_sign -1} {mc: mc.txt: AP- starts with a real part that is not positive*AP- is inverted}
    short-measured tt {f0 2.3e6 stop 21e6} {mc: mc.txt covers * to 2.098e+07 Hz, not 2e+05 to 2.3e+07 Hz}
    short-predicted tt {stop 18e6} {mc: mc.txt covers * to 1.78e+07 Hz, not 1.7e+05 to 2e+07 Hz}
    late-measured tt {start 180e3} {mc: mc.txt covers 1.822e+05 to * Hz, not 1.7e+05 to 2e+07 Hz}
    late-predicted tt {f0 2.3e6 start 210e3} {mc: mc.txt covers 2.146e+05 to * Hz, not 2e+05 to 2.3e+07 Hz}
    coarse tt {density 9} {mc: mc.txt has 19 points from 1.7e+05 to 2e+07 Hz, fewer than 21}
    falling tt {falling 1} {mc: mc.txt: frequencies must be positive and rising}
    lowpass tt {lowpass 1} {mc: mc.txt: the AP+ phase never crosses 90 deg}
    corner ss {} {*prediction: *prediction.csv has no rows for corner ss}
} {
    test fail-$name "a $name input fails as a procedure and as the post script" {
        if {$name in {garbled column}} {
            set folder [file join $cases $name]
        } else {
            set f0 1.7e6
            set rest [dict remove $options f0 falling]
            if {[dict exists $options f0]} {
                set f0 [dict get $options f0]
            }
            set folder [sample fail-$name $f0 {*}$rest]
            if {$name eq "missing"} {
                file delete [file join $folder mc.txt]
            }
            if {[dict exists $options falling]} {
                set path [file join $folder mc.txt]
                set lines [split [string trim [viewFile $path]] \n]
                set lines [lreplace $lines 100 101 [lindex $lines 101] [lindex $lines 100]]
                makeFile [join $lines \n] mc.txt $folder
            }
        }
        set failed [catch {wigwag::mc::report $folder $predicted $corner} message]
        set env(SIGNOFF_CORNER) $corner
        lassign [post --prediction $predicted $folder] status output errors
        set env(SIGNOFF_CORNER) tt
        list $failed [string match $pattern $message] $status $output [llength [split $errors \n]] \
            [string match "mc: *" $errors] [string match $pattern $errors]
    } {1 1 1 {} 1 1 1}
}

# the post script itself
test post-whole {the post script prints the nine figures of a good sample} {
    lassign [post --prediction $predicted [sample post-whole 1.7e6]] status output errors
    list $status [llength [split $output \n]] [lindex [split $output \n] 0] $errors
} {0 9 {f0_hz = 1700000.0} {}}

test post-defaults {the folder comes from SIGNOFF_DIR and the prediction from design/prediction.csv} {
    set folder [sample post-defaults 1.7e6]
    file mkdir [file join $folder design]
    file copy -force $predicted [file join $folder design prediction.csv]
    set status [catch {exec sh -c {cd "$1" && SIGNOFF_DIR="$1" tclsh "$2" 2>&1} sh $folder [file join $root wigwag mc.tcl]} output]
    list $status [lindex [split $output \n] 0]
} {0 {f0_hz = 1700000.0}}

test post-corner {without SIGNOFF_CORNER the post script exits 2} {
    set folder [sample post-corner 1.7e6]
    unset env(SIGNOFF_CORNER)
    lassign [post --prediction $predicted $folder] status output errors
    set env(SIGNOFF_CORNER) tt
    list $status $output $errors
} {2 {} {mc: set SIGNOFF_CORNER to the corner of the run}}

test post-option {an unknown option or a --prediction without its path exits 2 with the usage line} {
    set folder [sample post-option 1.7e6]
    set usage {usage: tclsh wigwag/mc.tcl [--prediction PATH] [FOLDER]}
    lassign [post --seed 3 $folder] status output errors
    lassign [post $folder --prediction] bare_status bare_output bare_errors
    list [expr {$status == 2 && $output eq "" && $errors eq $usage}] \
        [expr {$bare_status == 2 && $bare_output eq "" && $bare_errors eq $usage}]
} {1 1}

# ngspice cross-check
# A lattice of two RC halves with the low half fed through a gain k, so
# v(h) - v(l) = (sRC - k)/(sRC + 1) per volt at node drive. Its zero sits at
# k/RC and its pole at 1/RC, so the phase crosses 90 deg at sqrt(k)/RC. With
# R = 1 kohm and C = 79.57747 pF, 1/(2 pi R C) = 2 MHz, and with k = 0.81 that
# gives f0 = 1.8 MHz. The gain climbs from 20 log10(k) to 0 dB, and in closed form:
#   gain at f0/10 = 10 log10((k/100 + k^2)/(k/100 + 1)) = -1.8120 dB (the deviation)
#   gain at 10 f0 = 10 log10((100 k + k^2)/(100 k + 1)) = -0.0183 dB
#   phase at 2 MHz = 180 - atan(1/k) - 45 = 84.007 deg
# Transconductors of 1 S turn the difference into the AP+ current and its
# negative into AP-, each into a 0 V source as in the bench.
test ngspice-bent {mc.tcl reads f0, the deviation and the phases of an ngspice run as derived in closed form} {
    set folder [makeDirectory spice]
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join {
        "* mc post script cross-check"
        "iin 0 iin dc 0 ac 1"
        "rin iin 0 1"
        "e1 drive 0 iin 0 1"
        "e2 lower 0 iin 0 0.81"
        "c1 drive h 79.57747p"
        "r1 h 0 1k"
        "r2 lower l 1k"
        "c2 l 0 79.57747p"
        "gapp 0 app h l 1"
        "gapn apn 0 h l 1"
        "vapp app 0 0"
        "vapn apn 0 0"
        .control
        "set wr_singlescale"
        "set wr_vecnames"
        "ac dec 100 10e3 100e6"
        "let app_re = real(i(vapp))"
        "let app_im = imag(i(vapp))"
        "let apn_re = real(i(vapn))"
        "let apn_im = imag(i(vapn))"
        "wrdata mc.txt app_re app_im apn_re apn_im"
        .endc
        .end
    } \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    exec sh -c {cd "$1" && ngspice -b deck.cir > run.log 2>&1} sh $folder
    set result [figures $folder]
    list [near [dict get $result f0_hz] 1.8e6 1.8e3] \
        [near [dict get $result gain_app_dev_db] -1.8120 0.002] [near [dict get $result gain_apn_dev_db] -1.8120 0.002] \
        [near [dict get $result app_high_db] -0.0183 0.002] \
        [near [dict get $result phase_app_deg] 84.007 0.05] [near [dict get $result phase_apn_deg] -95.993 0.05]
} {1 1 1 1 1 1}

cleanupTests
