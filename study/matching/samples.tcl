# Figures of the samples of an mc run, as signoff sim leaves them

lappend ::auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] wigwag]
package require wigwag::measure

namespace eval ::matching {}

# One dict of figures per sample folder tt_sample_N, in the order of N, read
# from its post.log. Every figure in wanted must be there, and there must be
# at least least samples.
proc ::matching::read_samples {folder wanted least} {
    if {![file isdirectory $folder]} {
        error "no sample folder $folder"
    }
    set numbered {}
    foreach name [glob -nocomplain -tails -directory $folder -type d tt_sample_*] {
        if {![regexp {^tt_sample_(\d+)$} $name -> number]} {
            error "[file join $folder $name] is not tt_sample_N"
        }
        lappend numbered [list $number $name]
    }
    if {[llength $numbered] < $least} {
        error "$folder holds [llength $numbered] samples (tt_sample_N), fewer than $least"
    }

    set samples {}
    foreach item [lsort -integer -index 0 $numbered] {
        set name [lindex $item 1]
        set path [file join $folder $name post.log]
        if {![file readable $path]} {
            error "$name has no post.log"
        }
        lappend samples [::wigwag::measure::read_figures $path $name/post.log $wanted]
    }
    return $samples
}
