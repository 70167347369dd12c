# Generated tables in committed documents

package provide wigwag::doc 1.0

namespace eval ::wigwag::doc {}

proc ::wigwag::doc::row {cells} {
    return "| [join $cells { | }] |"
}

# Replaces what lies between the markers <!-- NAME begin --> and
# <!-- NAME end --> of a document
proc ::wigwag::doc::splice {document lines {name tables}} {
    set begin "<!-- $name begin -->"
    set end "<!-- $name end -->"
    if {![file readable $document]} {
        error "doc: cannot read $document"
    }
    set channel [open $document]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "doc: $document has no $name markers"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set text "$head\n[join $lines \n]\n[string range $text $last end]"
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
}

# The codes whose figure is at most limit, as words such as "1, 3 to 4 and
# 6", or none; figures is a dict code -> value in rising code order
proc ::wigwag::doc::codes_within {figures limit} {
    set met {}
    dict for {code value} $figures {
        if {$value <= $limit} {
            lappend met $code
        }
    }
    if {[llength $met] == 0} {
        return none
    }
    set ranges {}
    set first [lindex $met 0]
    set last $first
    foreach code [lrange $met 1 end] {
        if {$code != $last + 1} {
            lappend ranges [expr {$first == $last ? $first : "$first to $last"}]
            set first $code
        }
        set last $code
    }
    lappend ranges [expr {$first == $last ? $first : "$first to $last"}]
    if {[llength $ranges] == 1} {
        return [lindex $ranges 0]
    }
    return "[join [lrange $ranges 0 end-1] {, }] and [lindex $ranges end]"
}
