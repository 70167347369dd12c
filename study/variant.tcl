# Size variants of the allpass core, each built in its own copy of the tree

source [file join [file dirname [file dirname [file normalize [info script]]]] wigwag sizes.tcl]

namespace eval ::variant {
    variable copied {Makefile design layout signoff wigwag xschem}
}

# The sizes dict written back as Tcl, one size set a line
proc ::variant::sizes_text {data comment} {
    set lines [list "# $comment" "set sizes \{"]
    dict for {name set} $data {
        lappend lines "    $name [list $set]"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::variant::edited {data edits} {
    foreach {path value} $edits {
        if {![dict exists $data {*}$path]} {
            error "no entry '$path' in design/sizes.tcl"
        }
        dict set data {*}$path $value
    }
    return $data
}

# Rows of one signoff values.csv as {row where value}
proc ::variant::values {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set result {}
    foreach line $lines {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "$path: unread line '$line'"
        }
        lappend result [list $row [string trim $where \"] $value]
    }
    return $result
}

# A fresh copy of the tree in folder with the edited sizes, its views built.
# Returns the path of its build log.
proc ::variant::build {root folder edits comment} {
    variable copied
    file delete -force $folder
    file mkdir $folder
    foreach item $copied {
        file copy [file join $root $item] $folder
    }
    set data [::wigwag::sizes::load [file join $root design sizes.tcl]]
    set data [edited $data $edits]
    set path [file join $folder design sizes.tcl]
    set channel [open $path w]
    puts -nonewline $channel [sizes_text $data $comment]
    close $channel
    ::wigwag::sizes::load $path

    set log [file join $folder study.log]
    if {[catch {exec sh -c {cd "$1" && make views} sh $folder >& $log}]} {
        error "make views failed in $folder (see $log)"
    }
    return $log
}

# The lines of a variant table (header and comments left out) whose variant
# is not among names, so that a rerun of some variants keeps the others
proc ::variant::kept_lines {table names} {
    set kept {}
    if {![file readable $table]} {
        return $kept
    }
    set channel [open $table]
    foreach line [split [string trim [read $channel]] \n] {
        if {[string match #* $line] || [string match "variant\t*" $line]} {
            continue
        }
        if {[lindex [split $line \t] 0] ni $names} {
            lappend kept $line
        }
    }
    close $channel
    return $kept
}
