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
