# ngspice decks of the studies: one folder, one deck and one thread per run

package provide wigwag::decks 1.0

namespace eval ::wigwag::decks {}

# deck.cir in a fresh folder with its own .spiceinit
proc ::wigwag::decks::write {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
}

# ngspice on every folder, jobs at a time, output in run.log and run.err.
# A run that exits non-zero or leaves no status fails, and so does the call.
proc ::wigwag::decks::run {folders jobs} {
    set script {cd "$1" && rm -f status && { ngspice -b deck.cir > run.log 2> run.err; echo $? > status; }}
    exec xargs -P $jobs -I @ sh -c $script sh @ << [join $folders \n] 2>@ stderr
    set failed {}
    foreach folder $folders {
        set status {}
        set path [file join $folder status]
        if {[file readable $path]} {
            set channel [open $path]
            set status [string trim [read $channel]]
            close $channel
        }
        if {$status ne "0"} {
            lappend failed [file join [file tail [file dirname $folder]] [file tail $folder]]
        }
    }
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed {, }] (see run.log there)"
    }
    return [llength $folders]
}
