package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study variant.tcl]

# A copy of the tree with the sizes edited, its views built and the allpass
# extracted; returns signoff's exit line and the line before it
proc extracted {name edits} {
    global root
    set folder [file join [temporaryDirectory] $name]
    ::variant::build $root $folder $edits "lead finger test $name"
    set output [exec sh -c {cd "$1" && signoff extract signoff/phaser.toml allpass 2>&1; echo "exit $?"} sh $folder]
    set lines [split [string trim $output] \n]
    return [list [lindex $lines end] [lindex $lines end-1]]
}

test lead-odd-13 {a lead of 9 fingers 13/0.6 um is extracted} -body {
    extracted lead13x9 {{allpass lead} {13 0.6 9}}
} -match glob -result {{exit 0} *}

# A lead of 16.25 um fingers in an odd count once came out of extraction
# with ib2 shorted to vss: Magic saved that kit cell in lambdas, and the
# generator read it at half its size and placed the resistors over it.
test lead-odd-16-seven {a lead of 7 fingers 16.25/0.6 um is extracted} -body {
    extracted lead16x7 {{allpass lead} {16.25 0.6 7}}
} -match glob -result {{exit 0} *}

test lead-odd-16-nine {a lead of 9 fingers 16.25/0.6 um is extracted} -body {
    extracted lead16x9 {{allpass lead} {16.25 0.6 9}}
} -match glob -result {{exit 0} *}

cleanupTests
