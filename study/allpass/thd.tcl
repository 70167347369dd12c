# THD over every code of allpass core variants: tclsh study/allpass/thd.tcl [--collect] [variant ...]
# or tclsh study/allpass/thd.tcl --records [variant ...]
#
# Each variant is design/sizes.tcl with some entries replaced, built in a copy
# of the tree under build/study/thd/VARIANT and run there by signoff sim. The
# rows go to study/allpass/thd.tsv: the rows of the specification and the THD
# of AP+ and AP- at every code and corner. With --collect the rows are read
# again from the variants' last runs; with --records the attempt records
# study/allpass/attempts/thd_VARIANT.md are typed out from the table.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root study variant.tcl]
lappend ::auto_path [file join $root wigwag]
package require wigwag::measure
package require wigwag::doc

namespace eval ::thd {
    variable benches {ac thd loop step recover powerup}
    variable corners {tt slow_cold fast_hot}
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable variants [dict create]
    variable table [file join $here thd.tsv]
}

proc ::thd::variant {name text edits} {
    ::variant::define ::thd::variants $name $text $edits
}

namespace eval ::thd {
    variant drawn "the committed sizes" {}
    variant g2-1 "CCCII2's g2 output of 2 units and g3 output of 16 (g2 = 1, g3 = 8), C doubled to keep f0" \
        {{cccii2 units} {xstage 4 input 2 zp1 2 zp2 16 zn 0 turn 0 follower 4} {allpass capacitance} 11.8e-12}
    variant a3 "DAC offset a = 3 with Iu = 1.0227e-7 A, the same IO2 at code 8" \
        {{cccii2 bias} {a 3 unit 1.0227e-7}}
    variant g2-1-a3 "both: g2 = 1, g3 = 8 and C doubled, with a = 3" \
        {{cccii2 units} {xstage 4 input 2 zp1 2 zp2 16 zn 0 turn 0 follower 4} {allpass capacitance} 11.8e-12
            {cccii2 bias} {a 3 unit 1.0227e-7}}
}

proc ::thd::folder {root name} {
    return [file join $root build study thd $name]
}

proc ::thd::spec {root name} {
    variable benches
    return [::variant::spec [folder $root $name] $benches]
}

proc ::thd::run {root name} {
    variable benches
    variable variants
    ::variant::simulate $root [folder $root $name] [dict get $variants $name edits] \
        "variant $name of study/allpass/thd.tcl" $benches
    return [rows $root $name]
}

# Rows of the specification at each corner (every-sample rows as the worst
# sample and the count past the limit), then thd at every code and corner
proc ::thd::rows {root name} {
    variable corners
    variable codes
    set spec [spec $root $name]
    set log [file join [folder $root $name] study.log]
    if {[catch {::variant::reduced [file join $spec values.csv] [::variant::limits $root]} rows]} {
        error "$name: $rows (see $log)"
    }
    set names {}
    foreach code $codes {
        lappend names app20_pct_$code apn20_pct_$code thd_f0_hz_$code
    }
    foreach corner $corners {
        set post [file join $spec thd $corner post.log]
        set read [::wigwag::measure::read_figures $post $post $names]
        foreach figure $names {
            lappend rows [list thd.$figure $corner [dict get $read $figure]]
        }
    }
    return $rows
}

# The table as a dict variant -> figure -> corner -> value
proc ::thd::read_table {path} {
    if {![file readable $path]} {
        error "thd: no table $path; run tclsh study/allpass/thd.tcl first"
    }
    if {[catch {::variant::read_table $path {variant figure corner value}} table]} {
        error "thd: $table"
    }
    return $table
}

proc ::thd::figure {table name figure corner} {
    if {![dict exists $table $name $figure $corner]} {
        error "thd: the table has no $figure of $name at $corner"
    }
    return [dict get $table $name $figure $corner]
}

# The larger of AP+ and AP- at a code and corner, in %
proc ::thd::worse {table name code corner} {
    return [expr {max([figure $table $name thd.app20_pct_$code $corner], [figure $table $name thd.apn20_pct_$code $corner])}]
}

# Codes at which a variant meets 2% at a corner, in words
proc ::thd::passing {table name corner limit} {
    variable codes
    set figures [dict create]
    foreach code $codes {
        dict set figures $code [worse $table $name $code $corner]
    }
    return [::wigwag::doc::codes_within $figures $limit]
}

# Rows of the specification that the committed sizes meet at a corner and
# a variant misses there, each as "ROW VALUE at CORNER"; rows is the
# specification's list of rows with their name, min and max
proc ::thd::broken {table rows name} {
    set broke {}
    foreach row $rows {
        set row_name [dict get $row name]
        if {![dict exists $table drawn $row_name]} {
            continue
        }
        dict for {corner value} [dict get $table drawn $row_name] {
            if {![dict exists $table $name $row_name $corner]} {
                continue
            }
            set other [dict get $table $name $row_name $corner]
            set meets {{row value} {
                expr {([dict get $row min] eq "" || $value >= [dict get $row min])
                    && ([dict get $row max] eq "" || $value <= [dict get $row max])}
            }}
            if {[apply $meets $row $value] && ![apply $meets $row $other]} {
                lappend broke "$row_name [format %.4g $other] at $corner"
            }
        }
    }
    return $broke
}

proc ::thd::record {table name {rows {}}} {
    variable variants
    variable corners
    variable codes
    if {![dict exists $variants $name] || ![dict exists $table $name]} {
        error "thd: no variant '$name' in the variants and the table"
    }
    set broke [broken $table $rows $name]
    set broke [expr {[llength $broke] > 0 ? [join $broke {, }] : "none"}]
    set lines [list "# Attempt thd_$name: [dict get $variants $name text]" "" \
        "Typed out by tclsh study/allpass/thd.tcl --records from study/allpass/thd.tsv, which" \
        "tclsh study/allpass/thd.tcl $name wrote: the allpass core with these sizes, built and" \
        "simulated on its extraction by signoff sim with the ac, thd, loop, step, recover and" \
        "powerup benches of signoff/phaser.toml at tt, slow_cold and fast_hot." "" \
        "Entries of design/sizes.tcl replaced:" ""]
    foreach {path value} [dict get $variants $name edits] {
        lappend lines "- [join $path " "]: $value"
    }
    lappend lines "" "Rows met by the committed sizes that this attempt breaks: $broke." "" \
        "The run reads the committed design/prediction.csv, so f0_prediction compares a changed DAC" \
        "or C with the committed prediction." "" \
        "THD at 20 uA peak-to-peak, the larger of AP+ and AP- (%), with the committed sizes in brackets:" "" \
        "| code | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
    foreach code $codes {
        set cells [list $code]
        foreach corner $corners {
            lappend cells [format "%.2f (%.2f)" [worse $table $name $code $corner] [worse $table drawn $code $corner]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set limit [lindex [lmap row $rows {expr {[dict get $row name] eq "thd_app" ? [dict get $row max] : [continue]}}] 0]
    if {$limit eq ""} {
        error "thd: the specification has no bound on thd_app"
    }
    lappend lines "" "Codes within $limit%: [join [lmap corner $corners {format "%s at %s" [passing $table $name $corner $limit] $corner}] {; }]." "" \
        "Rows of the run:" "" "| row | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
    foreach row {thd_app thd_apn f0_ratio f0_design gain_app core_supply loop_hf_peak core_hf_peak core_powerup} {
        set cells [list $row]
        foreach corner $corners {
            lappend cells [expr {[dict exists $table $name $row $corner] ? [dict get $table $name $row $corner] : ""}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--records"} {
        set table [::thd::read_table $::thd::table]
        source [file join $root doc datasheet.tcl]
        set rows [dict get [::datasheet::specification [file join $root signoff phaser.toml]] rows]
        set names [lrange $argv 1 end]
        if {[llength $names] == 0} {
            set names [lsearch -all -inline -not -exact [dict keys $::thd::variants] drawn]
        }
        foreach name $names {
            set channel [open [file join $here attempts thd_$name.md] w]
            puts -nonewline $channel [::thd::record $table $name $rows]
            close $channel
        }
        exit 0
    }
    set action run
    if {[lindex $argv 0] eq "--collect"} {
        set action rows
        set argv [lrange $argv 1 end]
    }
    exit [::variant::run_table thd ::thd::variants $argv [list ::thd::$action $root] \
        $::thd::table "tclsh study/allpass/thd.tcl" {variant figure corner value}]
}
