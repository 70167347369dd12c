# Runs every test file in its own tclsh; the last line is "N passed, N failed"

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# Known misses stay in the suite and are printed, but do not fail the run
set misses {}
set path [file join $here misses.txt]
if {[file readable $path]} {
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# Test files write their scratch files here, never into the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wigwag-tests-[pid]]
file mkdir $scratch

set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file -verbose e -tmpdir $scratch 2>@1} output]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        puts $output
        lappend broken [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip tests skipped"
        lappend broken [file tail $file]
    }
    incr passed $pass
    set names [lsort -unique [lmap {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $output] {set name}]]
    foreach name $names {
        if {$name in $misses} {
            lappend missed $name
        } else {
            incr failed
            puts "failed: $name"
        }
    }
    if {$status && $fail == 0} {
        lappend broken [file tail $file]
        puts $output
    }
}

foreach name $misses {
    if {$name ni $missed} {
        puts "listed miss $name passed or did not run; take it off tests/misses.txt"
        incr failed
    }
}
if {[llength $missed] > 0} {
    puts "listed misses (failing, not counted): [join $missed {, }]"
}
if {[llength $broken] > 0} {
    puts "files that did not run whole: [join $broken {, }]"
    incr failed [llength $broken]
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
