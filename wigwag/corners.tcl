# Lock corners and the ngspice model header of each

package provide wigwag::corners 1.0

namespace eval ::wigwag::corners {
    variable kit_library sky130A/libs.tech/combined/sky130.lib.spice
}

# The limits file is TOML, which tclsh cannot read, so python3's tomllib turns
# the corner tables into a Tcl dict first.
proc ::wigwag::corners::read {limits} {
    if {![file readable $limits]} {
        error "corners: cannot read $limits"
    }
    set script {
import sys, tomllib
try:
    data = tomllib.load(open(sys.argv[1], "rb"))
except Exception as error:
    sys.exit(f"corners: {sys.argv[1]}: {error}")
for corner in data.get("corner", []):
    params = " ".join(f"{key} {value}" for key, value in corner.get("params", {}).items())
    print(corner["name"], "{", "process", corner["process"], "vdd", corner["vdd"], "temp", corner["temp"],
          "res", corner.get("res", "nom"), "cap", corner.get("cap", "nom"), "params {", params, "} }")
}
    if {[catch {exec python3 -c $script $limits} text]} {
        error [lindex [split $text \n] end]
    }
    if {[string trim $text] eq ""} {
        error "corners: $limits holds no corner"
    }
    return [string map {"\n" " "} $text]
}

# Model lines for one corner, built as signoff builds it: the kit's process
# section with the corner's own res and cap parameter files swapped in, because
# the ss and ff sections carry nominal passives. With mismatch set, the
# process section is the kit's one with mismatch (tt_mm for tt).
proc ::wigwag::corners::models {corner {mismatch 0}} {
    variable kit_library
    if {![info exists ::env(PDK_ROOT)]} {
        error "corners: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) $kit_library]
    if {![file readable $library]} {
        error "corners: kit library $library not found "
    }
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    foreach {name value} [list process $process res $res cap $cap] {
        if {$name eq "process" && $value ni {tt ss ff sf fs}} {
            error "corners: unknown process '$value'"
        }
        if {$name ne "process" && $value ni {nom low high}} {
            error "corners: unknown $name corner '$value'"
        }
    }
    if {($res eq "nom") != ($cap eq "nom")} {
        error "corners: res and cap must both be nominal or both set"
    }

    set section [expr {$mismatch ? "${process}_mm" : $process}]

    set channel [open $library]
    set text [::read $channel]
    close $channel
    set folder [file dirname $library]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib $section\[ \t\]*\$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .endl* $line]} {
            break
        }
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend lines ".include $folder/$path"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$inside} {
        error "corners: section $section not in $library"
    }

    if {$res ne "nom"} {
        set typical res_typical__cap_typical
        set map [list res_nom res_$res cap_nom cap_$cap $typical res_${res}__cap_$cap]
        set lines [lmap line $lines {string map $map $line}]
    }
    return $lines
}

# Models, temperature and the corner's parameters. A seed (1 or more) draws
# one mismatch sample, as signoff does.
proc ::wigwag::corners::header {corner {seed {}}} {
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        error "corners: seed '$seed' is not a whole number from 1"
    }
    set lines [models $corner [expr {$seed ne ""}]]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    return [join $lines \n]
}
