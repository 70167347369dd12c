# Predicted f0 of every code and corner, from design/prediction.csv

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::prediction 1.0

namespace eval ::wigwag::prediction {
    variable columns {corner code f0_hz}
}

# One CSV line as a list of trimmed cells; quotes around a cell are dropped
proc ::wigwag::prediction::cells {line} {
    return [lmap cell [split $line ,] {string trim [string trim $cell] \"}]
}

# Every row of the file, checked, as a dict corner -> code -> f0
proc ::wigwag::prediction::read_file {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path] || [catch {open $path} channel]} {
        error "prediction: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set header {}
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set row [cells $line]

        # header row
        if {$header eq ""} {
            set header $row
            foreach name $columns {
                if {$name ni $header} {
                    error "prediction: $path has no column $name"
                }
            }
            if {[llength [lsort -unique $header]] != [llength $header]} {
                error "prediction: $path names a column twice"
            }
            continue
        }

        # data rows
        if {[llength $row] != [llength $header]} {
            error "prediction: $path line $number has [llength $row] cells for [llength $header] columns"
        }
        set corner [lindex $row [lsearch -exact $header corner]]
        set code [lindex $row [lsearch -exact $header code]]
        set f0 [lindex $row [lsearch -exact $header f0_hz]]
        if {$corner eq ""} {
            error "prediction: $path line $number has no corner"
        }
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
            error "prediction: $path line $number: code '$code' is not an integer from 0 to 15"
        }
        set code [scan $code %d]
        if {![::wigwag::finite $f0] || $f0 <= 0} {
            error "prediction: $path line $number: f0_hz '$f0' is not a positive number"
        }
        if {[dict exists $table $corner $code]} {
            error "prediction: $path line $number repeats corner $corner code $code"
        }
        dict set table $corner $code [expr {double($f0)}]
    }
    if {$header eq ""} {
        error "prediction: $path has no header row"
    }
    return $table
}

# Predicted f0 of codes 0..15 at one corner, as a dict code -> f0
proc ::wigwag::prediction::corner {path corner} {
    set table [read_file $path]
    if {![dict exists $table $corner]} {
        error "prediction: $path has no rows for corner $corner"
    }
    set missing {}
    set result [dict create]
    for {set code 0} {$code < 16} {incr code} {
        if {[dict exists $table $corner $code]} {
            dict set result $code [dict get $table $corner $code]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "prediction: $path has no row for corner $corner code [join $missing {, }]"
    }
    return $result
}
