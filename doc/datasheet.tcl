# Allpass datasheet, the Results table of the allpass page and the pending list, from one sign-off run
# tclsh doc/datasheet.tcl [check] [--run build/signoff/phaser] [--config signoff/phaser.toml]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
package require wigwag::ac
package require wigwag::doc
package require wigwag::figures
package require json
package require sha256
package require fileutil

namespace eval ::datasheet {
    variable command "tclsh doc/datasheet.tcl"
    variable name phaser
    variable codes {0 8 15}
    variable thd_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # label, divisor and format of each unit, shared by every table
    variable units {
        dB {dB 1 %.2f}
        deg {deg 1 %.1f}
        x {{} 1 %.3f}
        % {% 1 %.2f}
        Hz {MHz 1e6 %.3f}
        mV {mV 1 %.1f}
        uA {uA 1 %.2f}
        us {us 1 %.2f}
        um2 {um² 1 %.1f}
        {} {{} 1 %.3f}
    }
}

proc ::datasheet::text {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    return [::fileutil::cat $path]
}

proc ::datasheet::write {path content} {
    file mkdir [file dirname $path]
    ::fileutil::writeFile $path $content
}

# Corners and rows of a configuration and the files it includes. tclsh has
# no TOML reader, so python3's tomllib hands them over as JSON.
proc ::datasheet::specification {config} {
    set script {
import json, sys, tomllib

def parts(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {path}: {error}")
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from parts(name)
    yield data

found = list(parts(sys.argv[1]))
corners = [corner for part in found for corner in part.get("corner", [])]
names = [corner["name"] for corner in corners]
benches = {bench["name"] for part in found for bench in part.get("bench", [])}
rows = [{
    "name": row["name"],
    "figure": row["figure"],
    "min": row.get("min", ""),
    "max": row.get("max", ""),
    "unit": row.get("unit", ""),
    "about": row.get("about", ""),
    "stretch": int(row.get("stretch", False)),
    "out_of_reach": int(bool(row.get("out_of_reach"))),
    "corners": row.get("corners", names),
    "once": int("statistic" in row or row["figure"].split(".")[0] not in benches),
    "samples": row.get("samples", 0) if "statistic" not in row else 0,
} for part in found for row in part.get("spec", [])]
corners = [{key: corner.get(key, "") for key in ("name", "process", "vdd", "temp", "res", "cap")} for corner in corners]
print(json.dumps({"corners": corners, "rows": rows}))
}
    if {![file readable $config]} {
        error "datasheet: cannot read $config"
    }
    if {[catch {exec python3 -c $script $config} output]} {
        error [lindex [split [string trim $output] \n] end]
    }
    set spec [::json::json2dict $output]
    if {[llength [dict get $spec corners]] == 0 || [llength [dict get $spec rows]] == 0} {
        error "datasheet: $config holds no corner or no row"
    }
    return $spec
}


# Figures of each row as a dict row -> {where value ...}. A row at corners
# needs one figure at each of its corners; a row that every mismatch sample
# must meet keeps the worst sample of each corner; a row measured once (a
# statistic of samples or a cell figure) one or two figures at one place.
# Only a row that the pending list names may have none.
proc ::datasheet::figures {spec values pending} {
    set rows [dict create]
    foreach row [dict get $spec rows] {
        dict set rows [dict get $row name] $row
    }
    set found [dict create]
    foreach line $values {
        lassign $line name where value unit
        if {![dict exists $rows $name]} {
            error "datasheet: values.csv has row $name, which the specification lacks"
        }
        if {$unit ne [dict get $rows $name unit]} {
            error "datasheet: values.csv gives $name in '$unit', the specification in '[dict get $rows $name unit]'"
        }
        dict lappend found $name $where $value
    }
    set result [dict create]
    dict for {name row} $rows {
        if {![dict exists $found $name]} {
            if {[pending_reason $pending $name] eq ""} {
                error "datasheet: values.csv has no figure for $name"
            }
            continue
        }
        set pairs [dict get $found $name]
        if {[dict get $row samples]} {
            set pairs [sample_worst $row $pairs]
        }
        if {[dict get $row once]} {
            set places [lsort -unique [dict keys $pairs]]
            if {[llength $pairs] > 4 || [llength $places] != 1} {
                error "datasheet: values.csv has [expr {[llength $pairs] / 2}] figures of $name at [llength $places] places, not one or two at one"
            }
        } else {
            set wanted [dict get $row corners]
            foreach {where value} $pairs {
                if {$where ni $wanted} {
                    error "datasheet: values.csv has $name at $where, which is not one of its corners"
                }
            }
            foreach corner $wanted {
                if {[llength [lsearch -all -exact [lmap {where value} $pairs {set where}] $corner]] != 1} {
                    error "datasheet: values.csv has no single figure for $name at $corner"
                }
            }
        }
        dict set result $name $pairs
    }
    return $result
}

# The worst sample of each corner, from places "CORNER sample N"; every
# corner must hold the row's count of samples
proc ::datasheet::sample_worst {row pairs} {
    set name [dict get $row name]
    set grouped [dict create]
    foreach {where value} $pairs {
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner number]} {
            error "datasheet: values.csv has $name at '$where', not at a corner's sample"
        }
        dict lappend grouped $corner "$where" $value
    }
    set result {}
    dict for {corner samples} $grouped {
        set count [expr {[llength $samples] / 2}]
        if {$count != [dict get $row samples]} {
            error "datasheet: values.csv has $count samples of $name at $corner, not [dict get $row samples]"
        }
        lappend result $corner [lindex [worst $row $samples] 1]
    }
    return $result
}

# Distance of a figure inside its nearest bound; negative outside
proc ::datasheet::margin {value low high} {
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {[llength $margins] == 0} {
        error "datasheet: a row without min or max has no margin"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The figure with the least margin as {where value margin}; ties keep the first
proc ::datasheet::worst {row pairs} {
    set margins {}
    set index 0
    foreach {where value} $pairs {
        lappend margins $index [margin $value [dict get $row min] [dict get $row max]]
        incr index
    }
    lassign [::wigwag::measure::least $margins datasheet] index least
    return [list [lindex $pairs [expr {2 * $index}]] [lindex $pairs [expr {2 * $index + 1}]] $least]
}

# Label, divisor and format of a unit
proc ::datasheet::scale {unit} {
    variable units
    if {![dict exists $units $unit]} {
        error "datasheet: no format for the unit '$unit'"
    }
    return [dict get $units $unit]
}

# A number in the unit's own scale and format, or in the one given
proc ::datasheet::number {unit value {style {}}} {
    lassign [scale $unit] label divisor pattern
    set value [expr {$value / $divisor}]
    if {$style eq "percent"} {
        set text [format %.1f [expr {100.0 * $value}]]
    } elseif {[string match %* $style]} {
        set text [format $style $value]
    } else {
        set text [format $pattern $value]
    }
    # Rounding can leave -0.00, which reads as a sign that is not there.
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ::datasheet::label {row} {
    set unit [lindex [scale [dict get $row unit]] 0]
    set label [dict get $row name]
    if {$unit ne ""} {
        append label " ($unit)"
    }
    if {[dict get $row stretch]} {
        append label ", stretch"
    }
    if {[dict get $row samples]} {
        append label ", worst of [dict get $row samples] samples"
    }
    return $label
}

proc ::datasheet::limit {row} {
    set divisor [lindex [scale [dict get $row unit]] 1]
    set bounds {}
    foreach key {min max} {
        set bound [dict get $row $key]
        if {$bound ne ""} {
            set bound [format %g [expr {$bound / $divisor}]]
        }
        lappend bounds $bound
    }
    lassign $bounds low high
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    return [expr {$low ne "" ? "at least $low" : "at most $high"}]
}

# Pending list: a dict key -> reason of every line that is not a comment,
# read as signoff reads it
proc ::datasheet::pending_entries {content} {
    set entries [dict create]
    foreach line [split $content \n] {
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        regexp {^\s*(\S+)\s*(.*)$} $line -> key reason
        dict set entries $key [string trim $reason]
    }
    return $entries
}

# Reason under which the pending list holds a row, or nothing
proc ::datasheet::pending_reason {pending row} {
    variable name
    dict for {key reason} $pending {
        if {[string match $key $name:spec:$row] || $key eq "wigwag:stretch:$row"} {
            return $reason
        }
    }
    return {}
}

# Pending list from its template: every {NAME:WHICH} or {NAME:WHICH:STYLE}
# becomes a figure of the run. NAME is a row, WHICH a corner, least,
# greatest or worst, and STYLE percent or a format such as %+.2f. NAME may
# also be BENCH.FIGURE of a post log, with a corner as WHICH.
proc ::datasheet::fill {template spec figures run} {
    set rows [dict create]
    foreach row [dict get $spec rows] {
        dict set rows [dict get $row name] $row
    }
    set lines {}
    set number 0
    foreach line [split $template \n] {
        incr number
        if {[string match ##* $line]} {
            continue
        }
        set filled {}
        set rest $line
        while {[regexp -indices {\{([^{}]*)\}} $rest place]} {
            lassign $place first last
            set field [string range $rest [expr {$first + 1}] [expr {$last - 1}]]
            lassign [split $field :] name which style
            if {[catch {placeholder $rows $figures $run $name $which $style} value]} {
                error "datasheet: pending template line $number: no figure for {$field} ($value)"
            }
            append filled [string range $rest 0 [expr {$first - 1}]] $value
            set rest [string range $rest [expr {$last + 1}] end]
        }
        lappend lines $filled$rest
    }
    set content [join $lines \n]

    # The list must stay as signoff reads it: a key and a reason of three words or more.
    dict for {key reason} [pending_entries $content] {
        if {[llength [split $reason]] < 3 || [string first \{ $reason] >= 0} {
            error "datasheet: the pending row $key has no reason of three words or more"
        }
    }
    return $content
}

proc ::datasheet::placeholder {rows figures run name which style} {
    if {[regexp {^(\w+)\.(\w+)$} $name -> bench figure]} {
        set path [file join $run spec $bench $which post.log]
        set values [::wigwag::measure::read_figures $path "$bench post log at $which" [list $figure]]
        set value [dict get $values $figure]
        if {$style ne ""} {
            set value [format $style $value]
        }
        return $value
    }
    if {![dict exists $figures $name]} {
        error "the run has no row $name"
    }
    set row [dict get $rows $name]
    set pairs [dict get $figures $name]
    switch -- $which {
        least {set value [tcl::mathfunc::min {*}[lmap {where value} $pairs {set value}]]}
        greatest {set value [tcl::mathfunc::max {*}[lmap {where value} $pairs {set value}]]}
        worst {set value [lindex [worst $row $pairs] 1]}
        default {
            if {![dict exists $pairs $which]} {
                error "$name has no figure at $which"
            }
            set value [dict get $pairs $which]
        }
    }
    return [number [dict get $row unit] $value $style]
}

proc ::datasheet::status {row pairs pending} {
    set listed [expr {[pending_reason $pending [dict get $row name]] ne ""}]
    if {[llength $pairs] == 0} {
        return "pending, not measured"
    }
    if {[lindex [worst $row $pairs] 2] >= 0} {
        return met
    }
    if {!$listed} {
        return unmet
    }
    return [expr {[dict get $row out_of_reach] ? "pending, out of reach" : "pending"}]
}

# THD at 20 uA peak-to-peak of every code at one corner, the larger of
# AP+ and AP-, as a dict code -> percent, from the thd bench's post log
proc ::datasheet::thd_codes {run corner} {
    variable thd_codes
    set names {}
    foreach code $thd_codes {
        lappend names app20_pct_$code apn20_pct_$code
    }
    set path [file join $run spec thd $corner post.log]
    set values [::wigwag::measure::read_figures $path "thd post log at $corner" $names]
    set result [dict create]
    foreach code $thd_codes {
        dict set result $code [expr {max([dict get $values app20_pct_$code], [dict get $values apn20_pct_$code])}]
    }
    return $result
}

# The THD table of every code and the sentence that names the codes within
# limit (the bound of thd_app) at each corner
proc ::datasheet::thd_section {thd thd_limit} {
    variable thd_codes
    set corners [dict keys $thd]
    set lines [list [::wigwag::doc::row [concat code $corners]] [::wigwag::doc::row [lrepeat [expr {[llength $corners] + 1}] ---]]]
    foreach code $thd_codes {
        lappend lines [::wigwag::doc::row [concat $code [lmap corner $corners {number % [dict get $thd $corner $code] %.3f}]]]
    }
    set clauses [lmap corner $corners {format "%s at %s" [::wigwag::doc::codes_within [dict get $thd $corner] $thd_limit] $corner}]
    set words "THD at 20 uA peak-to-peak stays within $thd_limit% at codes [join [lrange $clauses 0 end-1] {, }] and [lindex $clauses end], and misses it at every other code."
    return [list $words $lines]
}

# The code at which each THD row reads its figure, as a dict row -> {corner
# -> code}: a row of figure thd.NAME_pct takes thd.NAME_code of the bench's
# post log at each corner
proc ::datasheet::worst_codes {spec run} {
    set result [dict create]
    foreach row [dict get $spec rows] {
        if {![regexp {^thd\.(\w+)_pct$} [dict get $row figure] -> stem]} {
            continue
        }
        foreach corner [dict get $row corners] {
            set path [file join $run spec thd $corner post.log]
            set values [::wigwag::measure::read_figures $path "thd post log at $corner" [list ${stem}_code]]
            dict set result [dict get $row name] $corner [expr {int([dict get $values ${stem}_code])}]
        }
    }
    return $result
}

# A corner's figure of a row, with the code it was read at where it has one
proc ::datasheet::cell {codes name corner unit value} {
    set text [number $unit $value]
    if {[dict exists $codes $name $corner]} {
        append text " at code [dict get $codes $name $corner]"
    }
    return $text
}

# Responses of one corner for the Bode plot, a dict code -> {frequency
# app_db apn_db app_deg apn_deg}
proc ::datasheet::responses {run corner} {
    variable codes
    set result [dict create]
    foreach code $codes {
        set path [file join $run spec ac $corner ac_$code.txt]
        set table [::wigwag::measure::read_columns datasheet $path {frequency app_re app_im apn_re apn_im}]
        set curves [dict create frequency [dict get $table frequency]]
        foreach output {app apn} floor {0 -180} {
            set reals [dict get $table ${output}_re]
            set imaginaries [dict get $table ${output}_im]
            dict set curves ${output}_db [::wigwag::measure::gain_db $reals $imaginaries]
            dict set curves ${output}_deg [::wigwag::ac::branch [::wigwag::measure::unwrap $reals $imaginaries] $floor]
        }
        dict set result $code $curves
    }
    return $result
}

proc ::datasheet::bode {responses corner path} {
    variable codes
    set colours {0 #1b6ca8 8 #2e8b57 15 #c0392b}
    set script [list "set terminal pngcairo size 600,520 font 'sans,9'" "set output '$path'"]
    foreach code $codes {
        lappend script "\$code$code << EOD"
        set curves [dict get $responses $code]
        foreach frequency [dict get $curves frequency] gain_app [dict get $curves app_db] gain_apn [dict get $curves apn_db] \
            phase_app [dict get $curves app_deg] phase_apn [dict get $curves apn_deg] {
            lappend script "$frequency $gain_app $gain_apn $phase_app $phase_apn"
        }
        lappend script EOD
    }
    lappend script \
        "set multiplot layout 2,1 title 'allpass at $corner: AP+ solid, AP- dashed' noenhanced" \
        "set logscale x" "set xrange \[1e4:1e9\]" "set format x '10^{%T}'" "set grid" \
        "set key left bottom" "set ylabel 'gain (dB)'"
    foreach column {2 4} {
        if {$column == 4} {
            lappend script "unset key" "set ylabel 'phase (deg)'" "set xlabel 'frequency (Hz)'"
        }
        set curves {}
        foreach code $codes {
            set colour [dict get $colours $code]
            lappend curves "\$code$code using 1:$column with lines lc rgb '$colour' dt 1 title 'AP+, code $code'"
            lappend curves "\$code$code using 1:[expr {$column + 1}] with lines lc rgb '$colour' dt 2 title 'AP-, code $code'"
        }
        lappend script "plot [join $curves {, }]"
    }
    lappend script "unset multiplot"
    file delete $path
    if {[catch {exec gnuplot << [join $script \n] 2>@1} output] || ![file exists $path]} {
        error "datasheet: gnuplot made no plot for $corner: [lindex [split [string trim $output] \n] end]"
    }
}

# Picture of the layout with every level shown; returns the cell's width
# and height in um
proc ::datasheet::layout_picture {gds path} {
    set script {
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1])
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 560
view.save_image(sys.argv[2], width, round(width * box.height() / box.width()))
print(f"{box.width():.3f} {box.height():.3f}")
}
    if {![file readable $gds]} {
        error "datasheet: cannot read $gds"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file delete $path
    if {[catch {exec $python -c $script $gds $path 2>@1} output] || ![file exists $path]} {
        error "datasheet: KLayout made no picture of $gds: [lindex [split [string trim $output] \n] end]"
    }
    return [lindex [split [string trim $output] \n] end]
}

proc ::datasheet::run_table {report commit config} {
    variable command
    return [list \
        [::wigwag::doc::row {run ""}] \
        [::wigwag::doc::row {--- ---}] \
        [::wigwag::doc::row [list sign-off "signoff [dict get $report version], `signoff run $config`"]] \
        [::wigwag::doc::row [list verdict [dict get $report verdict]]] \
        [::wigwag::doc::row [list commit $commit]] \
        [::wigwag::doc::row [list "this page" "`$command`"]]]
}

proc ::datasheet::corner_table {spec} {
    set lines [list [::wigwag::doc::row {corner process "vdd (V)" "temperature (C)" "R and C"}] [::wigwag::doc::row {--- --- --- --- ---}]]
    foreach corner [dict get $spec corners] {
        dict with corner {
            lappend lines [::wigwag::doc::row [list $name $process $vdd $temp [expr {$res eq "" ? "nominal" : $res}]]]
        }
    }
    return $lines
}

# Rows at the corners, and rows measured once
proc ::datasheet::spec_tables {spec figures pending codes} {
    set names [lmap corner [dict get $spec corners] {dict get $corner name}]
    set corners [list [::wigwag::doc::row [concat row limit $names margin status]] \
        [::wigwag::doc::row [lrepeat [expr {[llength $names] + 4}] ---]]]
    set once [list [::wigwag::doc::row {row limit figure where margin status}] [::wigwag::doc::row [lrepeat 6 ---]]]
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        set unit [dict get $row unit]
        set pairs [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        set state [status $row $pairs $pending]
        set cells [list [label $row] [limit $row]]
        set place {}
        set shown_margin {}
        set where {}
        if {[llength $pairs] > 0} {
            lassign [worst $row $pairs] place value least
            set shown_margin [number $unit $least]
            set where [lindex $pairs 0]
        }
        if {[dict get $row once] || [llength [dict get $row corners]] == 1} {
            set shown [join [lmap {at value} $pairs {number $unit $value}] " to "]
            lappend once [::wigwag::doc::row [concat $cells [list $shown $where $shown_margin $state]]]
        } else {
            foreach corner $names {
                set shown {}
                if {[dict exists $pairs $corner]} {
                    set shown [cell $codes $name $corner $unit [dict get $pairs $corner]]
                }
                lappend cells $shown
            }
            if {$shown_margin ne ""} {
                append shown_margin " at $place"
            }
            lappend cells $shown_margin $state
            lappend corners [::wigwag::doc::row $cells]
        }
    }
    return [list $corners $once]
}

proc ::datasheet::about_table {spec} {
    set lines [list [::wigwag::doc::row {row "what it measures"}] [::wigwag::doc::row {--- ---}]]
    foreach row [dict get $spec rows] {
        lappend lines [::wigwag::doc::row [list [dict get $row name] [dict get $row about]]]
    }
    return $lines
}

# Points and extremes of every plotted curve, so that a text comparison
# covers the pictures
proc ::datasheet::digest_table {plots} {
    set lines [list [::wigwag::doc::row {corner code points "AP+ gain, least to greatest (dB)" "AP- gain" "AP+ phase, first to last point (deg)" "AP- phase"}] \
        [::wigwag::doc::row [lrepeat 7 ---]]]
    dict for {corner responses} $plots {
        dict for {code curves} $responses {
            set cells [list $corner $code [llength [dict get $curves frequency]]]
            foreach name {app_db apn_db} {
                set curve [dict get $curves $name]
                lappend cells "[number dB [tcl::mathfunc::min {*}$curve]] to [number dB [tcl::mathfunc::max {*}$curve]]"
            }
            foreach name {app_deg apn_deg} {
                set curve [dict get $curves $name]
                lappend cells "[number deg [lindex $curve 0]] to [number deg [lindex $curve end]]"
            }
            lappend lines [::wigwag::doc::row $cells]
        }
    }
    return $lines
}

proc ::datasheet::datasheet {spec report commit config figures pending plots size thd codes} {
    variable command
    lassign [spec_tables $spec $figures $pending $codes] corners once
    set thd_limit [lindex [lmap row [dict get $spec rows] {expr {[dict get $row name] eq "thd_app" ? [dict get $row max] : [continue]}}] 0]
    if {$thd_limit eq ""} {
        error "datasheet: the specification has no bound on thd_app"
    }
    lassign [thd_section $thd $thd_limit] thd_words thd_table
    lassign $size width height
    set lines [list "# Allpass core datasheet" "" \
        "<!-- generated by $command from the sign-off run; edit the script, not this page -->" ""]
    lappend lines \
        "The cell allpass is the first-order current-mode allpass filter of WigWag-Phaser, in SKY130. Two" \
        "second-generation current-controlled conveyors (CCCII1 and CCCII2), a MIM capacitor with an nfet lead in" \
        "series and their local bias make up the core. The input current iin comes out at unit gain at two" \
        "outputs, AP+ (app) and AP- (apn). The phase of AP+ turns from 180 degrees well below f0 to 0 well above" \
        "it and is 90 degrees at f0, and AP- is its negative. The bias current IO2 = (a + code) Iu of a 4-bit DAC" \
        "sets f0, which is 2 MHz by design at the nominal code 8. The design note Allpass core describes the" \
        "circuit, its benches and the analysis of every miss." \
        "" \
        "Every figure below comes from one sign-off run on the extracted layout. The reference and the DAC are" \
        "not built yet, so the benches feed IO1 and IO2 from ideal current sources. The input iin is driven by" \
        "an ideal current source (in the powerup bench one with 10 MOhm and 50 fF to vcm), vcm is held ideal at" \
        "0.95 V, and the outputs run into sources held at vcm. This page is generated by `$command` from that" \
        "run, and the same command writes the Results table of the design note and the run's figures in the" \
        "list of open items." \
        "" {*}[run_table $report $commit $config] "" \
        "## Corners" "" {*}[corner_table $spec] "" \
        "## Specification" "" \
        "The margin is the distance of the worst figure inside its nearest bound, in the row's unit, and is" \
        "negative for a miss. A row that misses is pending when the list of open items names it, with its" \
        "reason there. A stretch row gates nothing." "" \
        {*}$corners "" \
        "Rows measured once, under mismatch, on the layout or at tt alone:" "" \
        {*}$once "" \
        {*}[about_table $spec] "" \
        "## Large signal at every code" "" \
        "The thd bench runs a sine of 20 uA peak-to-peak at each code's own measured f0. The table gives the" \
        "larger THD of AP+ and AP- (%) at every code, from the same run. $thd_words" "" \
        {*}$thd_table "" \
        "## Response" "" \
        "Gain and phase of AP+ and AP- at codes 0, 8 and 15, from the ac bench's sweeps of the same run." ""
    dict for {corner responses} $plots {
        lappend lines "!\[Bode plot at $corner\](datasheet/bode_$corner.png)" ""
    }
    lappend lines "The plotted curves, as a check on the pictures:" "" {*}[digest_table $plots] "" \
        "## Layout" "" \
        "!\[Layout of allpass\](datasheet/layout.png)" "" \
        "The cell is $width um wide and $height um high, shown with every level of hierarchy."
    return "[join $lines \n]\n"
}

# Results table of the design note: the run's figures, and the last column
# as typed in the page
proc ::datasheet::results {spec figures page codes} {
    variable command
    set names [lmap corner [dict get $spec corners] {dict get $corner name}]
    set typed [dict create]
    if {![regexp {<!-- results begin -->(.*)<!-- results end -->} $page -> region]} {
        error "datasheet: the allpass page has no results markers"
    }
    foreach line [split $region \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == [llength $names] + 3 && [lindex $cells 0] ni {row ---}} {
            dict set typed [lindex [split [lindex $cells 0]] 0] [lindex $cells end]
        }
    }
    set lines [list "" "The columns from row to [lindex $names end] are written by `$command` from the sign-off run, and the last column is typed." "" \
        [::wigwag::doc::row [concat row limit $names {{before the repair}}]] [::wigwag::doc::row [lrepeat [expr {[llength $names] + 3}] ---]]]
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        if {![dict exists $figures $name]} {
            continue
        }
        set unit [dict get $row unit]
        set pairs [dict get $figures $name]
        set limit [limit $row]
        set cells [list [label $row]]
        if {[dict get $row once] || [llength [dict get $row corners]] == 1} {
            set where [lindex $pairs 0]
            lappend cells "$limit, [expr {$where in $names ? "$where only" : $where}]" \
                [join [lmap {at value} $pairs {number $unit $value}] " to "] {*}[lrepeat [expr {[llength $names] - 1}] ""]
        } else {
            lappend cells $limit {*}[lmap corner $names {cell $codes $name $corner $unit [dict get $pairs $corner]}]
        }
        set before {}
        if {[dict exists $typed $name]} {
            set before [dict get $typed $name]
        }
        lappend cells $before
        lappend lines [::wigwag::doc::row $cells]
    }
    lappend lines ""
    return $lines
}

# Writes every output under out, the project's root or a scratch copy
proc ::datasheet::generate {root run config out} {
    variable name
    set name [file rootname [file tail $config]]
    file mkdir [file join $out doc datasheet]
    set spec [specification [file join $root $config]]
    set report [::json::json2dict [text [file join $run report.json]]]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "datasheet: git names no commit: $commit"
    }

    set template [text [file join $root signoff pending.in]]
    set values [::wigwag::figures::values [file join $run spec values.csv] datasheet]
    set figures [figures $spec $values [pending_entries $template]]
    set pending [fill $template $spec $figures $run]
    write [file join $out signoff pending] $pending

    set codes [worst_codes $spec $run]
    set plots [dict create]
    set thd [dict create]
    foreach corner [lmap corner [dict get $spec corners] {dict get $corner name}] {
        dict set thd $corner [thd_codes $run $corner]
        dict set plots $corner [responses $run $corner]
        bode [dict get $plots $corner] $corner [file join $out doc datasheet bode_$corner.png]
    }
    set layout build/layout/allpass.gds
    set digest [sha2::sha256 -hex -file [file join $root $layout]]
    if {![dict exists $report inputs $layout] || [dict get $report inputs $layout] ne $digest} {
        error "datasheet: $layout is not the layout that the run judged; run signoff again"
    }
    set size [layout_picture [file join $root $layout] [file join $out doc datasheet layout.png]]
    write [file join $out doc allpass_datasheet.md] \
        [datasheet $spec $report $commit $config $figures [pending_entries $pending] $plots $size $thd $codes]

    set page [file join $out doc allpass.md]
    ::wigwag::doc::splice $page [results $spec $figures [text $page] $codes] results
}

# Generated text files that differ from the committed ones; the commit
# line of the datasheet is left out, since a commit cannot name itself
proc ::datasheet::compare {root scratch} {
    set differ {}
    foreach path {doc/allpass_datasheet.md doc/allpass.md signoff/pending} {
        set texts {}
        foreach folder [list $root $scratch] {
            lappend texts [lsearch -all -inline -not -glob [split [text [file join $folder $path]] \n] "| commit |*"]
        }
        lassign $texts committed made
        foreach old $committed new $made {
            if {$old ne $new} {
                lappend differ "$path: '$old' is now '$new'"
                break
            }
        }
    }
    return $differ
}

proc ::datasheet::main {arguments} {
    global root
    cd $root
    set mode write
    if {[lindex $arguments 0] eq "check"} {
        set mode check
        set arguments [lrange $arguments 1 end]
    }
    set options [::wigwag::measure::options $arguments {--run build/signoff/phaser --config signoff/phaser.toml} \
        "usage: tclsh doc/datasheet.tcl \[check\] \[--run FOLDER\] \[--config CONFIG\]"]
    set run [file join $root [dict get $options --run]]
    set config [dict get $options --config]
    if {$mode eq "write"} {
        generate $root $run $config $root
        puts "datasheet: wrote doc/allpass_datasheet.md, doc/datasheet/, the Results table of doc/allpass.md and signoff/pending"
        return
    }

    # A scratch copy under build/ holds the page whose table is spliced.
    set scratch [file join $root build datasheet]
    file delete -force $scratch
    file mkdir [file join $scratch doc]
    file copy [file join $root doc allpass.md] [file join $scratch doc allpass.md]
    generate $root $run $config $scratch
    set differ [compare $root $scratch]
    if {[llength $differ] > 0} {
        error "datasheet: regenerate with tclsh doc/datasheet.tcl and commit; [join $differ {; }]"
    }
    puts "datasheet: the datasheet, the Results table and signoff/pending match the run"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
