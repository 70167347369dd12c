# mc sample folders for the tests, from one case file: '== FOLDER' starts one
# sample's post.log, '== FOLDER without post.log' makes the folder alone

proc unpack_samples {path folder} {
    file delete -force $folder
    file mkdir $folder
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set name {}
    set text {}
    foreach line [concat $lines [list "== end"]] {
        if {[regexp {^== (\S+)( without post.log)?$} $line -> next bare]} {
            if {$name ne ""} {
                file mkdir [file join $folder $name]
                set channel [open [file join $folder $name post.log] w]
                puts -nonewline $channel $text
                close $channel
            }
            set name [expr {$bare eq "" ? $next : ""}]
            if {$bare ne ""} {
                file mkdir [file join $folder $next]
            }
            set text {}
        } elseif {$name ne "" && $line ne ""} {
            append text $line \n
        }
    }
    return $folder
}
