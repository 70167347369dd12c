# The sources that vcm and iin need: tclsh study/allpass/ports.tcl
#
# Runs the allpass core's ac and powerup benches, as make builds them, with
# vcm moved 50 mV either way at slow_cold, vcm fed through 1 kOhm at tt, and
# iin loaded by a source resistance, and writes study/allpass/ports.tsv. The
# decks are copies of build/benches/tb_ac.spice and tb_powerup.spice with one
# line changed, under build/study/ports/.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
package require fileutil

namespace eval ::ports {
    variable folder build/study/ports
    variable corners {tt slow_cold fast_hot}
    # name, bench deck, line to find, its replacement
    variable decks {
        vcm_1k tb_ac.spice {vcm vcm 0 {vcm}} "vcm vcmsource 0 {vcm}\nrvcm vcmsource vcm 1k"
        source_10k tb_ac.spice {iin 0 iin dc 0 ac 1} "rsource iin vcm 10k\niin 0 iin dc 0 ac 1"
        source_100k tb_ac.spice {iin 0 iin dc 0 ac 1} "rsource iin vcm 100k\niin 0 iin dc 0 ac 1"
        source_2k tb_powerup.spice {rin iin vcm 10meg} {rin iin vcm 2k}
        source_3k tb_powerup.spice {rin iin vcm 10meg} {rin iin vcm 3k}
        source_3k7 tb_powerup.spice {rin iin vcm 10meg} {rin iin vcm 3.7k}
        source_5k tb_powerup.spice {rin iin vcm 10meg} {rin iin vcm 5k}
    }
}

# A copy of a built bench with one whole line replaced
proc ::ports::deck {root name bench from to} {
    variable folder
    set path [file join $root build benches $bench]
    if {![file readable $path]} {
        error "ports: no $path; run make views first"
    }
    set lines [split [::fileutil::cat $path] \n]
    set index [lsearch -exact $lines $from]
    if {$index < 0 || [lsearch -exact [lrange $lines $index+1 end] $from] >= 0} {
        error "ports: $bench holds the line '$from' not exactly once"
    }
    set target [file join $folder $name.spice]
    ::fileutil::writeFile [file join $root $target] [join [lreplace $lines $index $index $to] \n]
    return $target
}

# The configuration of the copied benches, beside the locked limits and the
# cells of signoff/phaser.toml
proc ::ports::config {root benches posts} {
    variable folder
    set text [::fileutil::cat [file join $root signoff phaser.toml]]
    set cells [regexp -all -inline {\[\[cell\]\][^\[]*} $text]
    set lines [list "# Bench copies of study/allpass/ports.tcl" {include = "signoff/phaser.limits.toml"} {name = "ports"} ""]
    foreach cell $cells {
        lappend lines [string trim $cell] ""
    }
    dict for {name deck} $benches {
        lappend lines {[[bench]]} "name = \"$name\"" "deck = \"$deck\""
        lappend lines "post = \"tclsh wigwag/[dict get $posts $name].tcl\""
        lappend lines ""
    }
    set path [file join $folder ports.toml]
    ::fileutil::writeFile [file join $root $path] [join $lines \n]
    return $path
}

# signoff sim exits non-zero when a row misses, which these cases are
# meant to show, so a run is judged by the figures its post logs hold
proc ::ports::sim {root config arguments out} {
    catch {exec sh -c {cd "$1" && shift && signoff sim "$@"} sh $root $config {*}$arguments --out $out \
        > [file join $root $out.log] 2>@1}
}

proc ::ports::figures {root out bench place names} {
    set path [file join $root $out spec $bench $place post.log]
    set read [::wigwag::measure::read_figures $path $path $names]
    return [dict filter $read script {name value} {expr {$name in $names}}]
}

proc ::ports::main {root} {
    variable folder
    variable corners
    variable decks
    file mkdir [file join $root $folder]
    set benches [dict create]
    set posts [dict create]
    foreach {name bench from to} $decks {
        dict set benches $name [deck $root $name $bench $from $to]
        dict set posts $name [dict get {tb_ac.spice ac tb_powerup.spice powerup} $bench]
    }
    set config [config $root $benches $posts]
    set rows {}

    # vcm 50 mV either way, at slow_cold
    set out [file join $folder vcm]
    sim $root signoff/phaser.toml {ac --corner slow_cold --at vcm=0.90,1.00} $out
    foreach level {0.9 1.0} {
        set read [figures $root $out ac slow_cold_vcm_$level {gain_app_dev_db gain_apn_dev_db}]
        dict for {figure value} $read {
            lappend rows [list "vcm $level V" $figure slow_cold $value]
        }
    }

    # vcm through 1 kOhm, at tt
    set out [file join $folder vcm_1k]
    sim $root $config {vcm_1k --corner tt} $out
    dict for {figure value} [figures $root $out vcm_1k tt {f0_nominal_hz gain_app_dev_db}] {
        lappend rows [list "vcm through 1 kOhm" $figure tt $value]
    }

    # source resistance on iin
    foreach name {source_10k source_100k} {
        set out [file join $folder $name]
        sim $root $config [list $name --corner [join $corners ,]] $out
        foreach corner $corners {
            dict for {figure value} [figures $root $out $name $corner {gain_app_dev_db gain_apn_dev_db f0_nominal_hz}] {
                lappend rows [list "iin source $name" $figure $corner $value]
            }
        }
    }
    foreach name {source_2k source_3k source_3k7 source_5k} {
        set out [file join $folder $name]
        sim $root $config [list $name --corner [join $corners ,]] $out
        foreach corner $corners {
            dict for {figure value} [figures $root $out $name $corner {powerup_offset_mv release_offset_mv}] {
                lappend rows [list "iin source $name" $figure $corner $value]
            }
        }
    }

    set lines [list "# generated by tclsh study/allpass/ports.tcl, on the nominal die" [join {case figure corner value} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    ::fileutil::writeFile [file join $root study allpass ports.tsv] "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ports::main $root} message]} {
        puts stderr $message
        exit 1
    }
}
