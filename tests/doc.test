package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] wigwag]
package require wigwag::doc

test splice-replace {the lines between the markers are replaced, the rest kept} {
    set path [makeFile "# Title\n\nText.\n<!-- tables begin -->\nold\n<!-- tables end -->\nTail.\n" page.md]
    wigwag::doc::splice $path {new one new}
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "*Text.*new\none\nnew*Tail.*" $text] [string match *old* $text]
} {1 0}

test splice-no-markers {a document without markers fails and stays as it was} -body {
    set path [makeFile "# Title\n" bare.md]
    catch {wigwag::doc::splice $path {x}} message
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $message [string trim $text]
} -match glob -result {{*no tables markers} {# Title}}

test splice-named {named markers take the lines and leave the table markers alone} {
    set path [makeFile "<!-- tables begin -->\nkept\n<!-- tables end -->\n<!-- extracted begin -->\nold\n<!-- extracted end -->\n" named.md]
    wigwag::doc::splice $path {new} extracted
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "*begin -->\nkept\n*" $text] [string match "*extracted begin -->\nnew\n<!-- extracted end*" $text] [string match *old* $text]
} {1 1 0}

test splice-missing {a missing document fails} -body {
    wigwag::doc::splice [file join [temporaryDirectory] none.md] {x}
} -returnCodes error -match glob -result {*cannot read*}

test row {a row is a table line} {
    wigwag::doc::row {a b c}
} {| a | b | c |}

test codes-within {the codes within the limit read as ranges, a code just past it left out} {
    list [wigwag::doc::codes_within {0 13.4 1 8.7 2 6.0 3 4.4 4 3.2 5 2.4 6 1.9 7 1.5 8 1.27 9 2.01 10 1.99 11 2.0} 2] \
        [wigwag::doc::codes_within {0 2.5 1 1.9 2 2.1 3 1.2 4 1.3 5 2.2 6 1.1} 2] \
        [wigwag::doc::codes_within {0 1.0 1 1.1} 2] [wigwag::doc::codes_within {0 2.5 1 2.1} 2]
} {{6 to 8 and 10 to 11} {1, 3 to 4 and 6} {0 to 1} none}

cleanupTests
