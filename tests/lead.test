package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study allpass lead.tcl]
source [file join $root study allpass report.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::prediction

# Figures of one corner as the ac post script prints them, every code's
# deviation 0.1 dB unless deviations gives others as {output code value ...}
proc post_lines {{deviations {}}} {
    set values [dict create]
    foreach output {app apn} {
        for {set code 0} {$code < 16} {incr code} {
            dict set values $output $code 0.1
        }
    }
    foreach {output code value} $deviations {
        dict set values $output $code $value
    }
    set lines {}
    foreach output {app apn} {
        dict for {code value} [dict get $values $output] {
            lappend lines "gain_${output}_dev_db_$code = $value"
        }
    }
    foreach name {gain_app_dev_db f0_nominal_hz f0_ratio f0_step_min hf_app_db_0 hf_app_db_8 hf_app_db_15
            hf_apn_db_0 hf_apn_db_8 hf_apn_db_15} {
        lappend lines "$name = 1.5"
    }
    return [join $lines \n]
}

proc summary_of {deviations} {
    ::lead::summary [::wigwag::measure::read_figures [makeFile [post_lines $deviations] post.log] post.log]
}

test figures-read {every line of a post log is a figure} {
    dict get [::wigwag::measure::read_figures [makeFile "f0_ratio = 6.2976\nhf_peak_db = 10.0603" post.log] post.log] hf_peak_db
} 10.0603

test figures-garbled {a line that is not a figure fails} -body {
    ::wigwag::measure::read_figures [makeFile "f0_ratio = 6.2976\nac: ac_3.txt: AP+ starts with real part 6e-07" post.log] post.log
} -returnCodes error -result {post.log line 2: 'ac: ac_3.txt: AP+ starts with real part 6e-07' is not 'name = number'}

test figures-blank {a blank line between figures fails; blank lines at the ends do not} -body {
    dict get [::wigwag::measure::read_figures [makeFile "\nf0_ratio = 6.2976\n" ends.log] ends.log] f0_ratio
    ::wigwag::measure::read_figures [makeFile "f0_ratio = 6.2976\n\nhf_peak_db = 10.0603" inner.log] inner.log
} -returnCodes error -result {inner.log line 2: '' is not 'name = number'}

test figures-missing {a missing post log fails} -body {
    ::wigwag::measure::read_figures [file join [temporaryDirectory] none post.log] none/post.log
} -returnCodes error -result {no none/post.log}

test summary-order {the least and greatest deviation are found on the first code of AP+ and on the last of AP-} {
    set first [summary_of {app 0 -0.7 apn 15 0.6}]
    set last [summary_of {app 0 0.6 apn 15 -0.7}]
    list [dict get $first codes_least_db] [dict get $first codes_greatest_db] \
        [dict get $last codes_least_db] [dict get $last codes_greatest_db]
} {-0.7 0.6 -0.7 0.6}

test summary-missing {a post log without code 12 of AP- fails} -body {
    set text [regsub {gain_apn_dev_db_12 = \S+\n} [post_lines] {}]
    ::lead::summary [::wigwag::measure::read_figures [makeFile $text post.log] post.log]
} -returnCodes error -result {no figure gain_apn_dev_db_12}

# A prediction of two lock corners and the crossings that map onto them
proc prediction_file {rows} {
    set lines [list "# test" corner,code,f0_hz]
    foreach corner {tt slow_cold} {
        for {set code 0} {$code < $rows} {incr code} {
            lappend lines "$corner,$code,[expr {1e6 + $code}]"
        }
    }
    return [makeFile [join $lines \n] prediction.csv]
}

test stand-in {each crossing takes the rows of the lock corner of its process} {
    set target [file join [makeDirectory stand] prediction.csv]
    ::lead::stand_in [prediction_file 16] $target {ss_hot_1v71_low {process ss} tt_rc_high {process tt}}
    set table [::wigwag::prediction::read_file $target]
    list [dict get $table ss_hot_1v71_low 3] [dict get $table tt_rc_high 15] [dict size [dict get $table ss_hot_1v71_low]]
} {1000003.0 1000015.0 16}

test stand-in-process {a crossing of a process without a lock corner fails} -body {
    ::lead::stand_in [prediction_file 16] [file join [makeDirectory stand] prediction.csv] {sf_cold {process sf}}
} -returnCodes error -result {no lock corner of process sf for sf_cold}

test stand-in-short {a lock corner with fewer than 16 rows fails} -body {
    ::lead::stand_in [prediction_file 15] [file join [makeDirectory stand] prediction.csv] {ss_cold {process ss}}
} -returnCodes error -match glob -result {*has 15 rows for slow_cold, not 16}

# The report on a table of two corners, the worse one first or last
proc table_file {rows} {
    set lines [list "# test" "variant\tcorner\tfigure\tvalue"]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return [makeFile [join $lines \n] lead.tsv]
}

proc corner_rows {variant corner app apn least greatest} {
    return [list [list $variant $corner gain_app_dev_db_8 $app] [list $variant $corner gain_apn_dev_db_8 $apn] \
        [list $variant $corner codes_least_db $least] [list $variant $corner codes_greatest_db $greatest]]
}

test worst-order {the worst corner is found first and last, by size, with its sign} {
    set first [::lead::report::read_table [table_file [concat \
        [corner_rows v ss_hot_1v71_low -0.51 0.3 -0.9 0.2] [corner_rows v tt 0.49 0.2 -0.1 0.8]]]]
    set last [::lead::report::read_table [table_file [concat \
        [corner_rows v tt 0.49 0.2 -0.1 0.8] [corner_rows v ss_hot_1v71_low 0.3 -0.51 -0.9 0.2]]]]
    set code8 {::lead::report::code8 $figures}
    set codes {::lead::report::codes $figures}
    set first [dict get $first v crossings]
    set last [dict get $last v crossings]
    list [::lead::report::worst $first $code8] [::lead::report::worst $last $code8] \
        [::lead::report::worst $first $codes] [::lead::report::worst $last $codes]
} {{ss_hot_1v71_low -0.51} {ss_hot_1v71_low -0.51} {ss_hot_1v71_low -0.9} {ss_hot_1v71_low -0.9}}

test worst-error {a corner with no figures counts as the worst} {
    set table [::lead::report::read_table [table_file [concat [corner_rows v tt 0.49 0.2 -0.1 0.8] \
        [list [list v tt_rc_low error {ac: ac_3.txt: AP+ starts with real part 6e-07}]]]]]
    ::lead::report::worst [dict get $table v crossings] {::lead::report::code8 $figures}
} {tt_rc_low error}

test report-garbled {a table line with a word for a number fails} -body {
    ::lead::report::read_table [table_file [list {v tt gain_app_dev_db_8 high}]]
} -returnCodes error -match glob -result {*line 3: 'high' is not a number}

test report-header {a table without its header row fails} -body {
    ::lead::report::read_table [makeFile "v\ttt\tgain_app_dev_db_8\t0.1" lead.tsv]
} -returnCodes error -match glob -result {*line 1 is not the header row}

test report-lines {the report prints a row per variant, and a corner or bench not run says so} {
    set table [::lead::report::read_table [table_file [corner_rows v tt 0.49 0.2 -0.1 0.8]]]
    set lines [::lead::report::lines $table]
    list [llength $lines] [string match {| v | +0.49 | not run | not run | not run | not run | +0.49 at tt | +0.80 at tt | not run |} [lindex $lines 2]]
} {3 1}

# loop_hf_peak of the lock bench rows, the largest first and last
proc loop_rows {first second third} {
    return [list [list v lock:tt loop_hf_peak $first] [list v lock:slow_cold loop_hf_peak $second] \
        [list v lock:fast_hot loop_hf_peak $third]]
}

test loop-order {loop_hf_peak is the largest of the lock corners, first or last} {
    set rows [corner_rows v tt 0.49 0.2 -0.1 0.8]
    set first [::lead::report::read_table [table_file [concat $rows [loop_rows 1.02 0.7 0.9]]]]
    set last [::lead::report::read_table [table_file [concat $rows [loop_rows 0.7 0.9 1.02]]]]
    list [::lead::report::loop [dict get $first v lock]] [::lead::report::loop [dict get $last v lock]] \
        [dict keys [dict get $first v crossings]]
} {1.02 1.02 tt}

test loop-unmeasured {a loop bench that ran without a peak says so} {
    set table [::lead::report::read_table [table_file [list {v lock:tt loop_recovery_cap 487.6}]]]
    ::lead::report::loop [dict get $table v lock]
} {no figure}

test loop-short {loop_hf_peak at two lock corners fails} -body {
    set table [::lead::report::read_table [table_file [lrange [loop_rows 0.7 0.9 1.02] 0 1]]]
    ::lead::report::loop [dict get $table v lock]
} -returnCodes error -result {report: loop_hf_peak at 2 lock corners, not 3}

test report-lock-only {a variant with lock rows only fails the report} -body {
    ::lead::report::lines [::lead::report::read_table [table_file [loop_rows 0.7 0.9 1.02]]]
} -returnCodes error -result {report: v has no crossing rows}

# The own gain rows restate the specification's gain limit, which TOML
# cannot share between files: they must hold gain_app's bound
proc gain_bounds {path} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    data = tomllib.load(handle)
for row in data.get("spec", []):
    if row["name"] in ("gain_app", "gain_codes") or row["name"].startswith("crossing_gain"):
        print(row["name"], row.get("min", "none"), row.get("max", "none"))
}
    set bounds [dict create]
    foreach line [split [exec python3 -c $script $path] \n] {
        lassign $line name low high
        dict set bounds $name [list $low $high]
    }
    return $bounds
}

test own-gain-limits {gain_codes and the crossing rows hold the specification's gain limit} {
    set limit [lindex [dict get [gain_bounds [file join $root signoff phaser.limits.toml]] gain_app] 1]
    set own [gain_bounds [file join $root signoff phaser.toml]]
    set study [gain_bounds [file join $root study allpass crossings.toml]]
    list [expr {[lindex [dict get $own gain_codes] 1] == $limit}] \
        [expr {[lindex [dict get $study crossing_gain_codes] 1] == $limit}] \
        [expr {[dict get $study crossing_gain_app] eq [list -$limit $limit]}] \
        [expr {[dict get $study crossing_gain_apn] eq [list -$limit $limit]}]
} {1 1 1 1}

test write-table {a variant table lists its variants once, sorted, under its header} {
    set path [file join [temporaryDirectory] written.tsv]
    ::variant::write_table $path [list "n110\ttt\tf\t2" "n100\ttt\tf\t1" "n110\ttt\tg\t3"] "tclsh x.tcl" {variant corner figure value}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines
} [list "# generated by tclsh x.tcl, one run of each variant: n100 n110" "variant\tcorner\tfigure\tvalue" \
    "n100\ttt\tf\t1" "n110\ttt\tf\t2" "n110\ttt\tg\t3"]

test variant-values {a variant's values.csv reads as row, place and value, and a garbled value fails} -body {
    set good [makeFile "row,where,value,unit,netlist\ngain_app,tt,0.15,dB,layout\nmc_gain_app,\"tt, 3sigma of 30 samples\",4.35,dB,layout" values.csv]
    set bad [makeFile "row,where,value,unit,netlist\ngain_app,tt,0.1x5,dB,layout" garbled.csv]
    list [::variant::values $good] [catch {::variant::values $bad} message] $message
} -result {{{gain_app tt 0.15} {mc_gain_app {tt, 3sigma of 30 samples} 4.35}} 1 {variant: garbled.csv line 2: gain_app at tt is '0.1x5', not a number}}

# A runner for run_table that fails on variant b
proc fake_runner {name} {
    if {$name eq "b"} {
        error "b did not build"
    }
    return [list [list tt f 1]]
}

test run-table {a failed variant gives status 1 and keeps the other lines; an unknown one stops first} -body {
    set ::fake [dict create a {} b {} c {}]
    set path [file join [temporaryDirectory] runs.tsv]
    file delete $path
    set status [::variant::run_table fake ::fake {a b c} fake_runner $path "tclsh x.tcl" {variant corner figure value}]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    list $status $lines [::variant::run_table fake ::fake {a d} fake_runner $path "tclsh x.tcl" {variant corner figure value}]
} -result [list 1 [list "a\ttt\tf\t1" "c\ttt\tf\t1"] 1] -output {fake: a
fake: b
fake: c
} -errorOutput {fake: b did not build
fake: no variant 'd'
}

# Lines of other variants kept on a rerun
test kept-lines {a rerun keeps the other variants' lines and drops comments, header and its own} {
    ::variant::kept_lines [makeFile "# generated\nvariant\tcorner\tfigure\tvalue\nn100\ttt\tf\t1\nn110\ttt\tf\t2" kept.tsv] {n110}
} [list "n100\ttt\tf\t1"]

test kept-none {no table yet keeps nothing} {
    ::variant::kept_lines [file join [temporaryDirectory] none.tsv] {n110}
} {}

# Attempt records
source [file join $root study allpass attempts.tcl]

test attempt-unknown {a variant without a note of what it broke fails} -body {
    ::lead::attempts::record [::lead::report::read_table [table_file [corner_rows n110 tt 0.2 0.2 -0.1 0.3]]] n110
} -returnCodes error -result {attempts: no variant 'n110' with a note of what it broke}

test attempt-no-rows {an attempt missing from the table fails} -body {
    ::lead::attempts::record [::lead::report::read_table [table_file [corner_rows src2 tt 0.2 0.2 -0.1 0.3]]] q8
} -returnCodes error -result {attempts: the table holds no crossing rows of q8}

test attempt-record {a record gives each lock corner, says where none was run or measured, and keeps the message} {
    set table [::lead::report::read_table [table_file [concat [corner_rows q8 tt 0.59 -0.61 -0.2 0.8] \
        [list {q8 ff_hot_1v89_low error {ac: AP+ inverted}} {q8 lock:tt thd_app 1.29}]]]]
    set lines [::lead::attempts::record $table q8]
    list [lsearch -inline -glob $lines {| tt |*}] [lsearch -inline -glob $lines {| slow_cold |*}] \
        [lsearch -inline -glob $lines {| fast_hot |*}] [lsearch -inline -glob $lines {At fast_hot*}] \
        [lsearch -inline -glob $lines {| thd_app |*}]
} {{| tt | +0.59 | -0.61 | -0.20 | +0.80 |} {| slow_cold | not run | not run | not run | not run |} {| fast_hot | no figure | no figure | no figure | no figure |} {At fast_hot: ac: AP+ inverted} {| thd_app | tt | 1.29 |}}

# values.csv of tests/cases/variant: at tt the worst sample is the second
# (892.9 mV) with one sample past 100 mV, 100.0 itself not past; at slow_cold
# the first (100.1 mV) is the worst and past
test reduced-samples {every-sample rows keep each corner's worst and the count past their bound, whichever sample is worst} {
    lsort [::variant::reduced [file join $root tests cases variant values.csv] {core_powerup 100}]
} [lsort {{gain_app tt 0.1498} {core_powerup tt 892.9} {core_powerup_past tt 1} {core_powerup slow_cold 100.1} {core_powerup_past slow_cold 1}}]

test reduced-no-bound {a sample row that the specification gives no upper bound fails} -body {
    ::variant::reduced [file join $root tests cases variant values.csv] {gain_app 0.5}
} -returnCodes error -match glob -result {*values.csv: the specification gives core_powerup no upper bound}

test limits-spec {the bounds come from the specification and the project's rows} {
    set limits [::variant::limits $root]
    list [dict get $limits thd_app] [dict get $limits core_powerup] [dict exists $limits f0_ratio]
} {2 100 0}

cleanupTests
