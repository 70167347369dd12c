# Largest response of ix1 to iin from 30 MHz to 1 GHz, from the loop bench's
# AC files hf_CODE.txt (frequency, real and imaginary part of ix1 for 1 A in)
# tclsh wigwag/hf.tcl [FOLDER]   (the folder defaults to $SIGNOFF_DIR)

lappend ::auto_path [file dirname [file normalize [info script]]]
package require wigwag::measure
package provide wigwag::hf 1.0

namespace eval ::wigwag::hf {
    variable codes {0 8 15}
    variable low 30e6
    variable high 1e9
    # points a decade the band must hold, so that a sharp peak is not missed
    variable density 50
}

# Peak gain in dB of a response within the band, as {frequency dB}; the
# sweep must cover the whole band, densely. caller and name say whose it is.
proc ::wigwag::hf::band_peak {caller name frequencies gains} {
    variable low
    variable high
    variable density
    # a decade sweep may stop a rounding error short of its end
    if {[lindex $frequencies 0] > $low * 1.000001 || [lindex $frequencies end] < $high * 0.999999} {
        error "$caller: $name covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high"
    }
    set inside 0
    foreach frequency $frequencies {
        if {$frequency >= $low * 0.999999 && $frequency <= $high * 1.000001} {
            incr inside
        }
    }
    set needed [expr {int(floor($density * log10($high / $low)))}]
    if {$inside < $needed} {
        error "$caller: $name has $inside points from $low to $high Hz, fewer than $needed"
    }
    return [::wigwag::measure::peak $frequencies $gains [expr {$low * 0.999999}] [expr {$high * 1.000001}]]
}

# Peak gain in dB of one response file within the band, as {frequency dB}
proc ::wigwag::hf::file_peak {path} {
    set columns [::wigwag::measure::read_columns hf $path {frequency ixr ixi}]
    set gains [::wigwag::measure::gain_db [dict get $columns ixr] [dict get $columns ixi]]
    return [band_peak hf $path [dict get $columns frequency] $gains]
}

# Figure lines for every code and the worst over the codes. The deck writes
# no file for a code whose loop rests away from vcm; with missing set to
# skip, such a code is left out together with the worst, which then goes
# unmeasured, while a file that is there but unreadable is still an error.
proc ::wigwag::hf::report {folder {missing error}} {
    variable codes
    set pairs {}
    set lines {}
    set absent {}
    foreach code $codes {
        set path [file join $folder hf_$code.txt]
        if {$missing eq "skip" && ![file exists $path]} {
            lappend absent $code
            continue
        }
        lassign [file_peak $path] frequency gain
        lappend pairs $code $gain
        lappend lines [format "hf_peak_db_%d = %.4f" $code $gain] \
            [format "hf_peak_mhz_%d = %.2f" $code [expr {$frequency / 1e6}]]
    }
    if {[llength $absent] == 0} {
        lassign [::wigwag::measure::greatest $pairs hf] code gain
        lappend lines [format "hf_peak_db = %.4f" $gain]
    }
    return [list $lines $absent]
}

# Figure lines and a note on the codes without a response
proc ::wigwag::hf::partial {folder} {
    lassign [report $folder skip] lines absent
    set notes {}
    if {[llength $absent] > 0} {
        lappend notes "hf: no response for codes $absent, so no hf_peak_db; the loop rests away from vcm there"
    }
    return [list $lines $notes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::wigwag::measure::post hf $argv ::wigwag::hf::partial -notes
}
