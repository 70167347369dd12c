# Hand budget of the allpass core's spread under mismatch at tt, code 8
# tclsh study/matching/budget.tcl [--sizes PATH] [--avt PATH] [--netlist DIR | --op FILE] [--folder DIR] [--samples FOLDER]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend ::auto_path [file join $root wigwag]
package require wigwag::corners
package require wigwag::decks
package require wigwag::sizes
source [file join $here pairs_fit.tcl]
source [file join $here samples.tcl]

namespace eval ::matching::budget {
    variable code 8
    # IO2 step of the second operating point, for the exponent of Rx2
    variable step 1.02
    variable figures {f0_hz app_low_db app_high_db apn_low_db apn_high_db phase_app_deg phase_apn_deg}
    variable db [expr {20.0 / log(10)}]
    variable degrees [expr {180.0 / acos(-1)}]
    # where the mc bench reads the band gains, in units of f0
    variable band {low 0.1 high 10.0}
    variable limits {0.5 2.0}
    # device groups of one conveyor: the size group, the units key and the type
    variable members {
        XM1 {nloop 1} XM2 {ploop 1} XM3 {nloop xstage} XM4 {ploop xstage}
        XMS {source 1} XMK {sink 1}
        XMPI {pmirror input} XMPO1 {pmirror zp1} XMPO2 {pmirror zp2} XMPT {pmirror turn}
        XMNI {nmirror input} XMNO1 {nmirror zp1} XMNO2 {nmirror zp2} XMNT {nmirror turn}
        XMSI {nmirror turn} XMSO {nmirror zn} XMRI {pmirror turn} XMRO {pmirror zn}
    }
    variable types {nloop nfet ploop pfet source pfet sink nfet pmirror pfet nmirror nfet}
    variable core_members {XMB1 nfet XMB2 nfet XMB3 nfet XMB4 pfet XMB5 nfet XMB6 pfet}
}

# A_VT (V um) and A_beta (fraction um) of a device at a width and length.
# The length must be one of the table's: a fit is never stretched to another.
# A width the table fitted alone takes its own A_VT.
proc ::matching::budget::terms {rows device w l} {
    foreach row $rows {
        if {[dict get $row device] ne $device || abs([dict get $row l_um] - $l) > 1e-6} {
            continue
        }
        set avt [dict get $row avt_mv_um]
        if {[dict exists $row widths_um] && [dict exists $row avt_by_width_mv_um]} {
            foreach width [split [dict get $row widths_um] ,] value [split [dict get $row avt_by_width_mv_um] ,] {
                if {[::wigwag::finite $width] && [::wigwag::finite $value] && $value > 0 && abs($width - $w) < 1e-6} {
                    set avt $value
                }
            }
        }
        return [list [expr {1e-3 * $avt}] [expr {1e-2 * [dict get $row abeta_pct_um]}]]
    }
    error "no fit for $device at L = $l um, and the budget does not extrapolate to other lengths"
}

# Sigma of the relative current error, at one gate voltage, of a group of
# fingers averaged together
proc ::matching::budget::group_sigma {rows device w l fingers gm_id} {
    lassign [terms $rows $device $w $l] avt abeta
    return [expr {sqrt(($gm_id * $avt) ** 2 + $abeta ** 2) / sqrt($w * $l * $fingers)}]
}

# Devices of the core the budget needs, as a dict from source name (cell and
# device, as in the netlists) to {type w l fingers}
proc ::matching::budget::devices {data} {
    variable members
    variable types
    variable core_members
    set result [dict create]
    foreach cell {cccii1 cccii2} {
        set set [dict get $data $cell]
        dict for {device member} $members {
            lassign $member group key
            lassign [dict get $set groups $group] w l fingers
            set units [expr {$key eq "1" ? 1 : [dict get $set units $key]}]
            if {$units == 0} {
                continue
            }
            dict set result "$cell $device" [list [dict get $types $group] $w $l [expr {$fingers * $units}]]
        }
    }
    set saved $::wigwag::sizes::data
    set ::wigwag::sizes::data $data
    try {
        dict for {device type} $core_members {
            set name [string range $device 1 end]
            dict set result "core $device" [list $type [::wigwag::sizes::core $name w] \
                [::wigwag::sizes::core $name l] [::wigwag::sizes::core $name m]]
        }
    } finally {
        set ::wigwag::sizes::data $saved
    }
    return $result
}

# The schematic netlists must draw exactly these devices, else the operating
# point belongs to other sizes
proc ::matching::budget::check_netlist {folder devices} {
    set drawn [dict create]
    foreach cell {cccii1 cccii2 allpass} {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "no netlist $path; run make netlists"
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^(X\S+)\s.*sky130_fd_pr__[np]fet_01v8\s+L=(\S+)\s+W=(\S+)\s+nf=\S+\s+m=(\S+)} $line -> name l w m]} {
                set owner [expr {$cell eq "allpass" ? "core" : $cell}]
                dict set drawn "$owner [string toupper [string range $name 1 end]]" [list $w $l $m]
            }
        }
        close $channel
    }
    dict for {source size} $devices {
        lassign $size type w l fingers
        lassign $source cell device
        if {![dict exists $drawn "$cell [string range $device 1 end]"]} {
            error "[file join $folder [expr {$cell eq "core" ? "allpass" : $cell}].spice] has no $device; run make netlists"
        }
        lassign [dict get $drawn "$cell [string range $device 1 end]"] dw dl dm
        if {abs($dw - $w) > 1e-6 || abs($dl - $l) > 1e-6 || $dm != $fingers} {
            error "$cell $device is $dw/$dl m=$dm in $folder but $w/$l with $fingers fingers in the sizes; run make netlists"
        }
    }
}

# BSIM4 instance of a device of the schematic core
proc ::matching::budget::instance {source type} {
    lassign $source cell device
    set path [dict get {core xdut cccii1 xdut.xx1 cccii2 xdut.xx2} $cell]
    return "m.$path.[string tolower $device].msky130_fd_pr__${type}_01v8"
}

# The circuit of the mc bench as xschem wrote it, without its control
# section. Its bias must be that of the sizes, else it was built from others.
proc ::matching::budget::bench_circuit {path data} {
    variable code
    if {![file readable $path]} {
        error "no bench $path; run make benches"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string tolower [string trim $line]] eq ".control"} {
            break
        }
        if {[string trim $line] ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    set wanted [dict create io1 [dict get $data cccii1 bias io] a [dict get $data cccii2 bias a] \
        iu [dict get $data cccii2 bias unit] code $code]
    dict for {name value} $wanted {
        if {![regexp -line "^\\.param .*\\m$name=(\\S+)" [join $lines \n] -> found]
                || ![::wigwag::finite $found] || abs($found - $value) > 1e-9 * abs($value)} {
            error "[file tail $path] does not set $name to $value; run make benches"
        }
    }
    return $lines
}

# Operating point of the schematic core at tt, code 8, with the mc bench's
# ideal sources, and once more with IO2 raised by step. Returns the op as a
# dict from "cell device parameter" (and "scaled cell device parameter") to
# its value and writes it to op.txt in the folder.
proc ::matching::budget::operating_point {data devices netlist folder} {
    variable code
    variable step
    global root
    check_netlist $netlist $devices
    set corner [dict get [::wigwag::corners::read [file join $root signoff phaser.limits.toml]] tt]
    set io2 [expr {([dict get $data cccii2 bias a] + $code) * [dict get $data cccii2 bias unit]}]
    set lines [list "* Allpass core operating point at tt, code $code" [::wigwag::corners::header $corner]]
    foreach cell {cccii1 cccii2 allpass} {
        lappend lines ".include [file normalize [file join $netlist $cell.spice]]"
    }
    lappend lines {*}[bench_circuit [file join [file dirname $netlist] benches tb_mc.spice] $data]
    dict for {source size} $devices {
        foreach parameter {gm id gmbs gds} {
            lappend lines ".save @[instance $source [lindex $size 0]]\[$parameter\]"
        }
    }
    lappend lines ".control" "op" "set filetype=ascii" "write op1.raw" \
        "alter iib2 dc = [format %.6g [expr {$step * $io2}]]" "op" "write op2.raw" ".endc" ".end"
    ::wigwag::decks::write $folder [join $lines \n]
    if {[catch {::wigwag::decks::run [list $folder] 1}]} {
        error "ngspice failed on the operating point (see [file join $folder run.log])"
    }
    set op [dict create]
    set lines {}
    foreach file {op1.raw op2.raw} prefix {{} scaled} {
        set table [::matching::read_raw [file join $folder $file]]
        dict for {source size} $devices {
            foreach parameter {gm id gmbs gds} {
                set name "@[instance $source [lindex $size 0]]\[$parameter\]"
                if {$parameter eq "id"} {
                    set name "i($name)"
                }
                if {![dict exists $table $name]} {
                    error "$file has no $name"
                }
                set key [string trim "$prefix $source $parameter"]
                set value [expr {abs([lindex [dict get $table $name] 0])}]
                dict set op $key $value
                lappend lines "[join $key .] = $value"
            }
        }
    }
    set channel [open [file join $folder op.txt] w]
    puts $channel "# generated by tclsh study/matching/budget.tcl from [file join $folder deck.cir]"
    puts $channel [join $lines \n]
    close $channel
    return $op
}

# An op file as the budget writes it: 'cell.device.parameter = value' lines
proc ::matching::budget::read_op {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set op [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![::wigwag::finite $value]} {
            error "[file tail $path] line $number: '$line' is not 'name = number'"
        }
        dict set op [split $name .] $value
    }
    return $op
}

proc ::matching::budget::op_value {op key} {
    if {![dict exists $op $key]} {
        error "the operating point has no [join $key .]"
    }
    return [dict get $op $key]
}

proc ::matching::budget::conductance {op device} {
    set sum 0.0
    foreach parameter {gm gmbs gds} {
        set sum [expr {$sum + [op_value $op "$device $parameter"]}]
    }
    return $sum
}

# Coefficient dicts: a linear combination of sources
proc ::matching::budget::combine {args} {
    set result [dict create]
    foreach {weight terms} $args {
        dict for {source value} $terms {
            set sum [expr {[dict exists $result $source] ? [dict get $result $source] : 0.0}]
            dict set result $source [expr {$sum + $weight * $value}]
        }
    }
    return $result
}

# Error of one output ratio of a conveyor: the p half copies I3, the n half
# I4, each a group over its mirror input. A turned output goes through a
# second mirror of the other polarity.
proc ::matching::budget::output_error {cell port share} {
    if {$port eq "zn"} {
        set p [dict create "$cell XMPT" 1 "$cell XMPI" -1 "$cell XMSO" 1 "$cell XMSI" -1]
        set n [dict create "$cell XMNT" 1 "$cell XMNI" -1 "$cell XMRO" 1 "$cell XMRI" -1]
    } else {
        set index [string index $port end]
        set p [dict create "$cell XMPO$index" 1 "$cell XMPI" -1]
        set n [dict create "$cell XMNO$index" 1 "$cell XMNI" -1]
    }
    return [combine $share $p [expr {1 - $share}] $n]
}

# The budget from sizes, fits and an operating point
proc ::matching::budget::predict {data rows op} {
    variable db
    variable degrees
    variable band
    set devices [devices $data]

    # sigma of each source at its gm/ID
    set sources [dict create]
    dict for {source size} $devices {
        lassign $size type w l fingers
        set gm_id [expr {[op_value $op "$source gm"] / [op_value $op "$source id"]}]
        dict set sources $source [dict create type $type w $w l $l fingers $fingers gm_id $gm_id \
            sigma [group_sigma $rows $type $w $l $fingers $gm_id]]
    }

    # signal share of each conveyor's p half (I3): the X node sees
    # gm + gmbs + gds of each X device
    set cells [dict create]
    foreach cell {cccii1 cccii2} {
        set g3 [conductance $op "$cell XM3"]
        set g4 [conductance $op "$cell XM4"]
        dict set cells $cell share [expr {$g3 / ($g3 + $g4)}]
        dict set cells $cell iq [op_value $op "$cell XM3 id"]
        dict set cells $cell unit [expr {[op_value $op "$cell XM3 id"] / [dict get $data $cell units input]}]
    }

    # Rx2 against Iq2, from the two operating points
    set sums {}
    set currents {}
    foreach prefix {{} scaled} {
        lappend sums [expr {[conductance $op [string trim "$prefix cccii2 XM3"]] + [conductance $op [string trim "$prefix cccii2 XM4"]]}]
        lappend currents [op_value $op [string trim "$prefix cccii2 XM3 id"]]
    }
    if {[lindex $currents 1] == [lindex $currents 0]} {
        error "the operating point's Iq2 does not move with IO2"
    }
    set exponent [expr {log([lindex $sums 1] / [lindex $sums 0]) / log([lindex $currents 1] / [lindex $currents 0])}]
    dict set cells cccii2 exponent $exponent

    # ratios
    set share1 [dict get $cells cccii1 share]
    set share2 [dict get $cells cccii2 share]
    set ratios [dict create]
    dict set ratios e1 [output_error cccii1 zp2 $share1]
    dict set ratios e_apn [output_error cccii1 zp1 $share1]
    dict set ratios e_app [output_error cccii1 zn $share1]
    dict set ratios e2 [output_error cccii2 zp1 $share2]
    dict set ratios e3 [output_error cccii2 zp2 $share2]

    # Iq2 from the translinear loop. With X2 held at vcm and Y2 free, the
    # body effect of M1 and M2 weighs the n and p sides by 1/(1 + gmbs/gm).
    foreach device {XM1 XM2 XM3 XM4} {
        set g($device) [dict get $sources "cccii2 $device" gm_id]
    }
    set kn [expr {1.0 / (1 + [op_value $op "cccii2 XM1 gmbs"] / [op_value $op "cccii2 XM1 gm"])}]
    set kp [expr {1.0 / (1 + [op_value $op "cccii2 XM2 gmbs"] / [op_value $op "cccii2 XM2 gm"])}]
    set source_error [dict create "core XMB5" 1 "core XMB2" -1 "cccii2 XMS" 1 "core XMB6" -1]
    set sink_error [dict create "cccii2 XMK" 1 "core XMB2" -1]
    set scale [expr {1.0 / ($kn / $g(XM3) + $kp / $g(XM4))}]
    dict set ratios iq2 [combine \
        [expr {$scale * $kn / $g(XM1)}] $source_error \
        [expr {-$scale * $kn / $g(XM1)}] [dict create "cccii2 XM1" 1] \
        [expr {$scale * $kn / $g(XM3)}] [dict create "cccii2 XM3" 1] \
        [expr {$scale * $kp / $g(XM2)}] $sink_error \
        [expr {-$scale * $kp / $g(XM2)}] [dict create "cccii2 XM2" 1] \
        [expr {$scale * $kp / $g(XM4)}] [dict create "cccii2 XM4" 1]]
    dict set ratios loop [combine 1 [dict get $ratios e2] -1 [dict get $ratios e1] -1 [dict get $ratios e3]]

    # figures: the gain at a band edge moves with the loop by 2 (e2 - e1 - e3)
    # over 1 + r^2, r the edge over f0, and f0 by e1 + e3 and Rx2
    set f0 [combine 1 [dict get $ratios e1] 1 [dict get $ratios e3] $exponent [dict get $ratios iq2]]
    set linear [dict create f0_hz $f0 phase_app_deg [combine $degrees $f0] phase_apn_deg [combine $degrees $f0]]
    foreach output {app apn} {
        dict for {edge ratio} $band {
            set weight [expr {2.0 / (1 + $ratio ** 2)}]
            dict set linear ${output}_${edge}_db [combine $db [dict get $ratios e_$output] [expr {$db * $weight}] [dict get $ratios loop]]
        }
    }

    set result [dict create sources $sources cells $cells ratios [dict create] figures [dict create]]
    dict for {name terms} $ratios {
        dict set result ratios $name [spread_of $terms $sources]
    }
    dict for {name terms} $linear {
        dict set result figures $name [spread_of $terms $sources]
    }
    return $result
}

# Sigma of a combination and its sources by share of the variance, largest first
proc ::matching::budget::spread_of {terms sources} {
    set total 0.0
    set parts {}
    dict for {source weight} $terms {
        set variance [expr {($weight * [dict get $sources $source sigma]) ** 2}]
        set total [expr {$total + $variance}]
        lappend parts [list $source $variance]
    }
    set parts [lsort -real -decreasing -index 1 [lsort -index 0 $parts]]
    set shares [lmap part $parts {
        list [lindex $part 0] [expr {$total > 0 ? [lindex $part 1] / $total : 0}]
    }]
    return [dict create sigma [expr {sqrt($total)}] shares $shares]
}

# Figures of every sample of an mc run: a dict from figure to its values
proc ::matching::budget::read_samples {folder} {
    variable figures
    set result [dict create]
    foreach figure $figures {
        dict set result $figure {}
    }
    foreach sample [::matching::read_samples $folder $figures 2] {
        foreach figure $figures {
            dict lappend result $figure [dict get $sample $figure]
        }
    }
    return $result
}

# Mean and sigma of each figure; f0 as sigma over mean in %
proc ::matching::budget::measured {samples} {
    set result [dict create]
    dict for {figure values} $samples {
        lassign [::matching::spread $values] mean sigma
        if {$figure eq "f0_hz"} {
            if {$mean <= 0} {
                error "the mean f0 of the samples is not above zero"
            }
            set sigma [expr {100 * $sigma / $mean}]
        }
        dict set result $figure [dict create mean $mean sigma $sigma count [llength $values]]
    }
    return $result
}

# Predicted sigma of a figure in the units of the table (f0 in %)
proc ::matching::budget::predicted_sigma {prediction figure} {
    set sigma [dict get $prediction figures $figure sigma]
    return [expr {$figure eq "f0_hz" ? 100 * $sigma : $sigma}]
}

# Predicted against measured, per figure: a dict of predicted, measured,
# mean, ratio and miss, and the figure whose ratio lies furthest from 1
proc ::matching::budget::compare {predicted measured} {
    variable limits
    lassign $limits low high
    set rows [dict create]
    set worst {}
    set distance -1
    dict for {figure sigma} $predicted {
        if {![dict exists $measured $figure]} {
            error "the samples have no $figure"
        }
        set actual [dict get $measured $figure sigma]
        if {$actual <= 0} {
            set ratio Inf
            set miss 1
        } else {
            set ratio [expr {$sigma / $actual}]
            set miss [expr {$ratio < $low || $ratio > $high}]
        }
        dict set rows $figure [dict create predicted $sigma measured $actual \
            mean [dict get $measured $figure mean] ratio $ratio miss $miss]
        set away [expr {$ratio eq "Inf" || $ratio <= 0 ? Inf : abs(log($ratio))}]
        if {$away > $distance} {
            set distance $away
            set worst $figure
        }
    }
    return [dict create rows $rows worst $worst]
}

proc ::matching::budget::label {source} {
    return [join $source " "]
}

proc ::matching::budget::shares_text {shares count} {
    set parts {}
    foreach item [lrange $shares 0 [expr {$count - 1}]] {
        lassign $item source share
        lappend parts [format "%s %.0f%%" [label $source] [expr {100 * $share}]]
    }
    return [join $parts ", "]
}

# The printed budget
proc ::matching::budget::report {prediction} {
    variable figures
    set lines {}
    lappend lines [format "%-8s %9s %10s %6s %12s" cell "Iq (uA)" "unit (uA)" w_p "Rx exponent"]
    dict for {cell values} [dict get $prediction cells] {
        set exponent [expr {[dict exists $values exponent] ? [format %.3f [dict get $values exponent]] : "-"}]
        lappend lines [format "%-8s %9.3f %10.3f %6.3f %12s" $cell [expr {1e6 * [dict get $values iq]}] \
            [expr {1e6 * [dict get $values unit]}] [dict get $values share] $exponent]
    }
    lappend lines "" [format "%-14s %-5s %-10s %7s %7s %9s" source type "W/L (um)" fingers gm/ID "sigma (%)"]
    dict for {source values} [dict get $prediction sources] {
        dict with values {
            lappend lines [format "%-14s %-5s %-10s %7d %7.2f %9.2f" [label $source] $type $w/$l $fingers $gm_id [expr {100 * $sigma}]]
        }
    }
    lappend lines "" [format "%-6s %9s  %s" ratio "sigma (%)" "largest sources"]
    foreach name {e1 e2 e3 e_app e_apn loop iq2} {
        set values [dict get $prediction ratios $name]
        lappend lines [format "%-6s %9.2f  %s" $name [expr {100 * [dict get $values sigma]}] [shares_text [dict get $values shares] 3]]
    }
    lappend lines "" [format "%-14s %10s  %s" figure "sigma" "largest sources"]
    foreach figure $figures {
        set values [dict get $prediction figures $figure]
        lappend lines [format "%-14s %10.3f  %s" [expr {$figure eq "f0_hz" ? "f0_hz (%)" : $figure}] \
            [predicted_sigma $prediction $figure] [shares_text [dict get $values shares] 3]]
    }
    return $lines
}

proc ::matching::budget::comparison_text {comparison} {
    variable figures
    set lines [list [format "%-14s %10s %10s %12s %7s" figure predicted measured "mean" ratio]]
    foreach figure $figures {
        dict with comparison rows $figure {
            set text [expr {$ratio eq "Inf" ? "inf" : [format %.2f $ratio]}]
            lappend lines [format "%-14s %10.3f %10.3f %12.5g %7s%s" \
                [expr {$figure eq "f0_hz" ? "f0_hz (%)" : $figure}] $predicted $measured $mean $text \
                [expr {$miss ? "  miss" : ""}]]
        }
    }
    lappend lines "furthest from the samples: [dict get $comparison worst]"
    return $lines
}

proc ::matching::budget::main {arguments} {
    global root
    variable figures
    set usage "usage: tclsh study/matching/budget.tcl \[--sizes PATH\] \[--avt PATH\] \[--netlist DIR | --op FILE\] \[--folder DIR\] \[--samples FOLDER\]"
    set options [dict create --sizes [file join $root design sizes.tcl] \
        --avt [file join $root study matching avt.tsv] --netlist [file join $root build netlist] \
        --op {} --folder [file join $root build matching budget] --samples {}]
    set options [::wigwag::measure::options $arguments $options $usage]
    set data [::wigwag::sizes::load [dict get $options --sizes]]
    set rows [::matching::read_avt [dict get $options --avt]]
    set devices [devices $data]
    # every length must have a fit before anything runs
    dict for {source size} $devices {
        lassign $size type w l
        if {[catch {terms $rows $type $w $l} message]} {
            error "[file tail [dict get $options --avt]]: $message"
        }
    }
    if {[dict get $options --op] ne ""} {
        set op [read_op [dict get $options --op]]
    } else {
        set op [operating_point $data $devices [dict get $options --netlist] [dict get $options --folder]]
    }
    set prediction [predict $data $rows $op]
    puts [join [report $prediction] \n]
    if {[dict get $options --samples] eq ""} {
        return 0
    }
    set measured [measured [read_samples [dict get $options --samples]]]
    set predicted [dict create]
    foreach figure $figures {
        dict set predicted $figure [predicted_sigma $prediction $figure]
    }
    set comparison [compare $predicted $measured]
    puts ""
    puts "against [dict get $measured f0_hz count] samples in [dict get $options --samples] (sigma; f0 as sigma/mean in %, gains in dB, phases in deg)"
    puts [join [comparison_text $comparison] \n]
    set misses 0
    dict for {figure row} [dict get $comparison rows] {
        incr misses [dict get $row miss]
    }
    if {$misses > 0} {
        puts "$misses of [llength $figures] figures outside [join $::matching::budget::limits " to "] of the measured sigma"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::matching::budget::main $argv} result]} {
        puts stderr "budget: [lindex [split $result \n] 0]"
        exit 1
    }
    exit $result
}
