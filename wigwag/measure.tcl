# Measurements shared by the study decks and the bench post scripts

package provide wigwag::measure 1.0

namespace eval ::wigwag::measure {}

# Finite number as ngspice prints it, not nan or inf
proc ::wigwag::finite {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

# Columns of a wrdata file by vector name (the deck sets wr_singlescale and
# wr_vecnames)
proc ::wigwag::measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![::wigwag::finite $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Columns of a wrdata file that must hold every one of names
proc ::wigwag::measure::read_columns {caller path names} {
    set columns [read_table $path]
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$caller: [file tail $path] has no column $name"
        }
    }
    return $columns
}

# Harmonic amplitudes 1 to count, a single-bin DFT each. The samples must be
# evenly spaced over exactly the periods given, without the closing sample.
proc ::wigwag::measure::harmonics {values periods {count 10}} {
    set size [llength $values]
    if {$periods < 1 || $size < 8 * $count * $periods} {
        error "measure: $size samples are too few for $count harmonics over $periods periods"
    }
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $size}]
    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set step [expr {2.0 * $pi * $harmonic * $periods / $size}]
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {$step * $index}]
            set real [expr {$real + ($value - $mean) * cos($angle)}]
            set imaginary [expr {$imaginary + ($value - $mean) * sin($angle)}]
            incr index
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $size}]
    }
    return $amplitudes
}

# THD in percent up to harmonic count
proc ::wigwag::measure::thd {values periods {count 10}} {
    set amplitudes [harmonics $values $periods $count]
    set fundamental [lindex $amplitudes 0]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low <= 0 || $fundamental < 1e-6 * ($high - $low)} {
        error "measure: no fundamental in the waveform"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# Last whole periods of a waveform, without the closing sample
proc ::wigwag::measure::last_periods {times values frequency periods} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times for [llength $values] values"
    }
    set end [lindex $times end]
    set start [expr {$end - double($periods) / $frequency}]
    set step [expr {([lindex $times end] - [lindex $times 0]) / max(1, [llength $times] - 1)}]
    if {$start < [lindex $times 0] - 0.5 * $step} {
        error "measure: the run is shorter than $periods periods"
    }
    set tail {}
    foreach time $times value $values {
        if {$time >= $start - 0.5 * $step && $time < $end - 0.5 * $step} {
            lappend tail $value
        }
    }
    return $tail
}

# Two equal lists of at least two numbers
proc ::wigwag::measure::series {caller xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: $caller needs two equal lists of at least two points"
    }
    foreach value [concat $xs $ys] {
        if {![::wigwag::finite $value]} {
            error "measure: $caller got '$value', not a number"
        }
    }
}

# First crossing of a phase target in degrees, linear in log frequency
proc ::wigwag::measure::crossing {frequencies phases target} {
    if {[llength $frequencies] != [llength $phases] || [llength $frequencies] < 2} {
        error "measure: crossing needs two equal lists of at least two points"
    }
    set previous_frequency [lindex $frequencies 0]
    set previous_phase [lindex $phases 0]
    foreach frequency [lrange $frequencies 1 end] phase [lrange $phases 1 end] {
        set below [expr {$previous_phase - $target}]
        set above [expr {$phase - $target}]
        if {$below == 0} {
            return $previous_frequency
        }
        if {$below * $above < 0 || $above == 0} {
            set share [expr {double($below) / ($below - $above)}]
            return [expr {exp(log($previous_frequency) + $share * (log($frequency) - log($previous_frequency)))}]
        }
        set previous_frequency $frequency
        set previous_phase $phase
    }
    error "measure: the phase never crosses $target degrees"
}

# Unwrapped phase in degrees of complex points
proc ::wigwag::measure::unwrap {reals imaginaries} {
    set pi [expr {acos(-1)}]
    set phases {}
    set last {}
    foreach real $reals imaginary $imaginaries {
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$last ne ""} {
            while {$phase - $last > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $last < -180} {set phase [expr {$phase + 360}]}
        }
        lappend phases $phase
        set last $phase
    }
    return $phases
}

# Curve value at x, linear in log x
proc ::wigwag::measure::at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside the sweep"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 && $x <= $x1} {
            if {$x1 == $x0} {
                return $y0
            }
            set share [expr {(log($x) - log($x0)) / (log($x1) - log($x0))}]
            return [expr {$y0 + $share * ($y1 - $y0)}]
        }
    }
    error "measure: $x lies outside the sweep"
}

# Saturation margin, vds beyond vdsat. ngspice reports both of a pfet from
# source to drain, so the same rule holds for n and p.
proc ::wigwag::measure::margin {vds vdsat} {
    foreach value [list $vds $vdsat] {
        if {![::wigwag::finite $value]} {
            error "measure: '$value' is not a voltage"
        }
    }
    return [expr {$vds - abs($vdsat)}]
}

# Winning {key value} of a key-value list. better is an expr command on $new
# and $best, and a tie keeps the first.
proc ::wigwag::measure::pick {caller pairs better what} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "$caller: nothing to pick the $what from"
    }
    set found {}
    foreach {key value} $pairs {
        if {![::wigwag::finite $value]} {
            error "$caller: $key has no number ('$value')"
        }
        if {$found eq "" || [apply [list {new best} $better] $value [lindex $found 1]]} {
            set found [list $key $value]
        }
    }
    return $found
}

# Least, greatest and largest in size, as {name value}
proc ::wigwag::measure::least {values {caller measure}} {
    return [pick $caller $values {expr {$new < $best}} least]
}

proc ::wigwag::measure::greatest {values {caller measure}} {
    return [pick $caller $values {expr {$new > $best}} greatest]
}

proc ::wigwag::measure::largest {values {caller measure}} {
    return [pick $caller $values {expr {abs($new) > abs($best)}} largest]
}

# Stretch around centre at or above floor, as {low high}
proc ::wigwag::measure::window {xs values centre floor} {
    if {[llength $xs] != [llength $values] || [llength $xs] == 0} {
        error "measure: window needs two equal, non-empty lists"
    }
    set nearest 0
    set distance Inf
    set index 0
    foreach x $xs {
        if {abs($x - $centre) < $distance} {
            set distance [expr {abs($x - $centre)}]
            set nearest $index
        }
        incr index
    }
    if {[lindex $values $nearest] < $floor} {
        return {}
    }
    set low $nearest
    while {$low > 0 && [lindex $values [expr {$low - 1}]] >= $floor} {incr low -1}
    set high $nearest
    set last [expr {[llength $values] - 1}]
    while {$high < $last && [lindex $values [expr {$high + 1}]] >= $floor} {incr high}
    return [list [lindex $xs $low] [lindex $xs $high]]
}

# Rest points of a swept node as {voltage stable|unstable ...}, from rising
# voltages and the current the circuit drives into the node at each
proc ::wigwag::measure::rest_points {voltages currents} {
    series rest_points $voltages $currents
    set points {}
    set last_voltage {}
    set last_current 0
    set zero {}
    set previous [lindex $voltages 0]
    foreach voltage $voltages current $currents {
        if {$voltage < $previous || ($voltage == $previous && $voltage != [lindex $voltages 0])} {
            error "measure: rest_points needs rising voltages"
        }
        set previous $voltage

        # a run of exact zeros is one rest point, at its first sample
        if {$current == 0} {
            if {$zero eq ""} {set zero $voltage}
            continue
        }
        if {$last_current != 0 && ($last_current > 0) != ($current > 0)} {
            if {$zero ne ""} {
                set point $zero
            } else {
                set point [expr {$last_voltage + double($last_current) / ($last_current - $current) * ($voltage - $last_voltage)}]
            }
            lappend points $point [expr {$last_current > 0 ? "stable" : "unstable"}]
        }
        set last_voltage $voltage
        set last_current $current
        set zero {}
    }
    return $points
}

# Gain in dB of complex points
proc ::wigwag::measure::gain_db {reals imaginaries} {
    if {[llength $reals] != [llength $imaginaries] || [llength $reals] == 0} {
        error "measure: gain_db needs two equal, non-empty lists"
    }
    set gains {}
    foreach real $reals imaginary $imaginaries {
        if {![::wigwag::finite $real] || ![::wigwag::finite $imaginary]} {
            error "measure: gain_db got '$real' '$imaginary', not a number"
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "measure: gain_db got a zero magnitude"
        }
        lappend gains [expr {20.0 * log10($magnitude)}]
    }
    return $gains
}

# Flatness of a dB gain curve from f0/10 to 10 f0, as a dict of the deviation
# largest in size, the loss below f0 and the peak above it, with the band
# ends interpolated
proc ::wigwag::measure::band_split {frequencies values f0} {
    series band_split $frequencies $values
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "measure: band_split needs positive, rising frequencies"
        }
        set previous $frequency
    }
    if {![::wigwag::finite $f0] || $f0 <= 0} {
        error "measure: band_split got '$f0', not a positive frequency"
    }
    set low [expr {$f0 / 10.0}]
    set high [expr {$f0 * 10.0}]
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "measure: the band $low to $high is not wholly inside the sweep"
    }

    # points of each stretch, rising
    foreach {name from to} [list lower $low $f0 upper $f0 $high] {
        set points [list $from [at $frequencies $values $from]]
        foreach frequency $frequencies value $values {
            if {$frequency > $from && $frequency < $to} {
                lappend points $frequency $value
            }
        }
        lappend points $to [at $frequencies $values $to]
        set $name $points
    }

    set deviation {}
    foreach {frequency value} [concat $lower $upper] {
        if {$deviation eq "" || abs($value) > abs($deviation)} {
            set deviation $value
        }
    }
    set least [tcl::mathfunc::min {*}[lmap {frequency value} $lower {set value}]]
    set peak [tcl::mathfunc::max {*}[lmap {frequency value} $upper {set value}]]

    # Subtract rather than negate, so a flat curve reports a loss of 0.0 and
    # not -0.0.
    return [dict create deviation $deviation loss [expr {0.0 - $least}] peak $peak]
}

# Greatest sample from low to high, as {x value}
proc ::wigwag::measure::peak {xs values low high} {
    if {[llength $xs] != [llength $values]} {
        error "measure: [llength $xs] points for [llength $values] values"
    }
    foreach value [concat $xs $values [list $low $high]] {
        if {![::wigwag::finite $value]} {
            error "measure: peak got '$value', not a number"
        }
    }
    if {$low > $high} {
        error "measure: the range $low to $high is empty"
    }
    set best {}
    foreach x $xs value $values {
        if {$x >= $low && $x <= $high && ($best eq "" || $value > [lindex $best 1])} {
            set best [list $x $value]
        }
    }
    if {$best eq ""} {
        error "measure: no sample between $low and $high"
    }
    return $best
}

# Peak-to-peak over the last window of the run
proc ::wigwag::measure::ripple {times values window} {
    series ripple $times $values
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "measure: ripple needs rising times"
        }
        set previous $time
    }
    if {![::wigwag::finite $window] || $window <= 0} {
        error "measure: ripple got '$window', not a positive window"
    }
    set last [lindex $times end]
    if {$window > $last - [lindex $times 0]} {
        error "measure: the run is shorter than the window of $window"
    }

    # Widen the start by a part in 1e9 so a sample that sits on it still
    # counts after the subtraction rounds.
    set start [expr {$last - $window * (1 + 1e-9)}]
    set tail {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend tail $value
        }
    }
    if {[llength $tail] < 2} {
        error "measure: fewer than two samples in the window of $window"
    }
    return [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
}

# Y input conductance times Rx2 over the mirror gain, -Re(iy/ix)/gain, with
# each current as {real imaginary}. iy flows into Y and ix into X held at AC
# ground, so a conductance that loads Y gives a positive share.
proc ::wigwag::measure::conductance_share {iy ix gain} {
    foreach pair [list $iy $ix] {
        if {[llength $pair] != 2} {
            error "measure: conductance_share got '$pair', not a {re im} pair"
        }
        foreach part $pair {
            if {![::wigwag::finite $part]} {
                error "measure: conductance_share got '$part', not a number"
            }
        }
    }
    if {![::wigwag::finite $gain] || $gain <= 0} {
        error "measure: conductance_share got '$gain', not a positive gain"
    }
    lassign $iy iy_real iy_imaginary
    lassign $ix ix_real ix_imaginary
    set magnitude [expr {hypot($ix_real, $ix_imaginary)}]
    if {$magnitude == 0} {
        error "measure: conductance_share got an ix of zero"
    }
    set real [expr {($iy_real * $ix_real + $iy_imaginary * $ix_imaginary) / $magnitude / $magnitude}]
    return [expr {-$real / $gain}]
}

# Figures of a post log ('name = number' lines), with every one of wanted
proc ::wigwag::measure::read_figures {path label {wanted {}}} {
    if {![file readable $path]} {
        error "no $label"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set filled [lsearch -all -not -regexp $lines {^\s*$}]
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[llength $filled] == 0 || $number - 1 < [lindex $filled 0] || $number - 1 > [lindex $filled end]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] || ![::wigwag::finite $value]} {
            error "$label line $number: '$line' is not 'name = number'"
        }
        dict set values $key $value
    }
    foreach figure $wanted {
        if {![dict exists $values $figure]} {
            error "$label has no $figure"
        }
    }
    return $values
}

# Options --KEY VALUE over their defaults
proc ::wigwag::measure::options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    return $options
}

# Command line of a bench post script as signoff runs it. The folder defaults
# to SIGNOFF_DIR, and with -prediction the corner comes from SIGNOFF_CORNER.
# A wrong call exits 2 and a failed report 1, with one line on stderr. With
# -notes the report returns {lines notes}, and the notes go to stderr.
proc ::wigwag::measure::post {name arguments report args} {
    global env
    foreach flag $args {
        if {$flag ni {-prediction -notes}} {
            error "post: unknown flag $flag"
        }
    }
    set prediction [expr {"-prediction" in $args}]
    set usage "usage: tclsh wigwag/$name.tcl [expr {$prediction ? {[--prediction PATH] } : {}}]\[FOLDER\]"
    set path design/prediction.csv
    set folder {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {$prediction && $argument eq "--prediction" && [llength $arguments] > 0} {
            set arguments [lassign $arguments path]
        } elseif {$folder eq "" && ![string match -* $argument]} {
            set folder $argument
        } else {
            puts stderr $usage
            exit 2
        }
    }
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "$name: give a folder or set SIGNOFF_DIR"
            exit 2
        }
        set folder $env(SIGNOFF_DIR)
    }
    set call [list {*}$report $folder]
    if {$prediction} {
        if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
            puts stderr "$name: set SIGNOFF_CORNER to the corner of the run"
            exit 2
        }
        lappend call $path $env(SIGNOFF_CORNER)
    }
    if {[catch {uplevel #0 $call} result]} {
        regsub -all {\s*\n\s*} $result { } result
        regsub {^measure: } $result {} result
        if {![string match "$name: *" $result]} {
            set result "$name: $result"
        }
        puts stderr $result
        exit 1
    }

    set notes {}
    if {"-notes" in $args} {
        lassign $result result notes
    }
    if {[llength $result] > 0} {
        puts [join $result \n]
    }
    foreach note $notes {
        puts stderr $note
    }
}
