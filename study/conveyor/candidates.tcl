# X-stage candidates for the conveyor study, as device lists

namespace eval ::study {}

# A group as {finger width, length, fingers per unit}
proc ::study::finger {group} {
    if {[llength $group] != 3} {
        error "study: group '$group' needs a finger width, a length and a finger count"
    }
    return $group
}

# One device: name drain gate source body type w l m
proc ::study::device {name drain gate source body type w l {m 1}} {
    return [list $name $drain $gate $source $body $type $w $l $m]
}

# Output stages common to both candidates. I3 (the upper X device's current)
# is copied by a p mirror whose gate is driven by an n follower from the drain
# of M3, because a diode at vdd - VSG leaves M3 no drain voltage at slow_cold.
# I4 is copied by a low-voltage cascode n mirror. A z+ output takes a copy of
# each; the z- outputs take both currents through one turn each. An output or
# turn of zero units is left out.
proc ::study::outputs {sizes} {
    set pm [dict get $sizes pmirror]
    set pc [dict get $sizes pcascode]
    set nm [dict get $sizes nmirror]
    set nc [dict get $sizes ncascode]
    set fo [dict get $sizes follower]
    set sk [dict get $sizes sink]
    set units [dict get $sizes units]
    set input [dict get $units input]
    set follower [dict get $units follower]
    set turn [dict get $units turn]
    lassign [finger $pm] wpm lpm fpm
    lassign [finger $pc] wpc lpc fpc
    # the p cascodes of the turns and z- sources may be sized apart
    set tc [expr {[dict exists $sizes turn_cascode] ? [dict get $sizes turn_cascode] : $pc}]
    lassign [finger $tc] wtc ltc ftc
    lassign [finger $nm] wnm lnm fnm
    lassign [finger $nc] wnc lnc fnc
    lassign [finger $fo] wf lf ff
    lassign [finger $sk] wk lk fk
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8
    # A z+ output may get cascodes of its own width, so that it clips before or
    # after the others far from the operating point.
    set sources {}
    set sinks {}
    foreach port [output_ports $sizes] {
        if {[dict get $units $port] == 0} continue
        if {[string match zp* $port]} {
            lappend sources $port
            set widths($port) [list $wpc $wnc]
            if {[dict exists $sizes cascodes $port]} {
                set widths($port) [dict get $sizes cascodes $port]
            }
        } else {
            lappend sinks $port
        }
    }
    if {[llength $sinks] == 0} {
        set turn 0
    } elseif {$turn < 1} {
        error "study: z- outputs $sinks need a turn"
    }

    set list {}
    # copies of I3
    lappend list [device xpi ep gp vdd vdd $p $wpm $lpm [expr {$fpm * $input}]]
    lappend list [device xpci d3 vcp ep vdd $p $wpc $lpc [expr {$fpc * $input}]]
    lappend list [device xf vdd d3 gp gp $n $wf $lf $ff]
    lappend list [device xfk gp bn vss vss $n $wk $lk [expr {$fk * $follower}]]
    # The follower closes a local loop around the p mirror, whose second pole
    # is the p gates at gp. A gate capacitor on d3 makes d3 the dominant pole
    # and removed a 3x peak near 250 MHz in the first pass; zero fingers leave
    # it out.
    lassign [finger [dict get $sizes compensation]] wc lc fc
    set plate [expr {[dict exists $sizes damping] ? "dc3" : "d3"}]
    if {$fc > 0} {
        lappend list [device xcc vss $plate vss vss $n $wc $lc $fc]
    }
    foreach port $sources {
        set tag [string range $port 2 end]
        set count [dict get $units $port]
        lappend list [device xpo$tag e$port gp vdd vdd $p $wpm $lpm [expr {$fpm * $count}]]
        lappend list [device xpco$tag $port vcp e$port vdd $p [lindex $widths($port) 0] $lpc [expr {$fpc * $count}]]
    }
    if {$turn > 0} {
        lappend list [device xpt et gp vdd vdd $p $wpm $lpm [expr {$fpm * $turn}]]
        lappend list [device xpct nt vcp et vdd $p $wtc $ltc [expr {$ftc * $turn}]]
    }

    # copies of I4
    lappend list [device xnci d4 vcn en vss $n $wnc $lnc [expr {$fnc * $input}]]
    lappend list [device xni en d4 vss vss $n $wnm $lnm [expr {$fnm * $input}]]
    foreach port $sources {
        set tag [string range $port 2 end]
        set count [dict get $units $port]
        lappend list [device xno$tag f$port d4 vss vss $n $wnm $lnm [expr {$fnm * $count}]]
        lappend list [device xnco$tag $port vcn f$port vss $n [lindex $widths($port) 1] $lnc [expr {$fnc * $count}]]
    }
    if {$turn == 0} {
        return $list
    }
    lappend list [device xnt ft d4 vss vss $n $wnm $lnm [expr {$fnm * $turn}]]
    lappend list [device xnct pt vcn ft vss $n $wnc $lnc [expr {$fnc * $turn}]]

    # turn of I3 into sinks
    lappend list [device xsci nt vcn sn vss $n $wnc $lnc [expr {$fnc * $turn}]]
    lappend list [device xsi sn nt vss vss $n $wnm $lnm [expr {$fnm * $turn}]]
    foreach z $sinks {
        set count [dict get $units $z]
        lappend list [device xso$z s$z nt vss vss $n $wnm $lnm [expr {$fnm * $count}]]
        lappend list [device xsco$z $z vcn s$z vss $n $wnc $lnc [expr {$fnc * $count}]]
    }

    # turn of I4 into sources
    lappend list [device xrci pt vcp rn vdd $p $wtc $ltc [expr {$ftc * $turn}]]
    lappend list [device xri rn pt vdd vdd $p $wpm $lpm [expr {$fpm * $turn}]]
    foreach z $sinks {
        set count [dict get $units $z]
        lappend list [device xro$z r$z pt vdd vdd $p $wpm $lpm [expr {$fpm * $count}]]
        lappend list [device xrco$z $z vcp r$z vdd $p $wtc $ltc [expr {$ftc * $count}]]
    }
    return $list
}

# Output ports of a size set in port order: zp, zn1 and zn2 in the paper's
# connection, zp1, zp2 and zn in the z+ connection
proc ::study::output_ports {sizes} {
    if {[dict exists $sizes units zp1]} {
        return {zp1 zp2 zn}
    }
    return {zp zn1 zn2}
}

# Loop bodies, n half then p half: "source" ties each device to its own
# source, "common" ties the half to the port w (held at vcm), and "forward"
# ties the n half to wn and the p half to wp, which sit a little above and
# below vcm, so both wells are forward biased and the thresholds drop
proc ::study::bodies {mode} {
    lassign $mode nmode pmode
    set result {}
    foreach half {n p} mode [list $nmode $pmode] {
        switch -- $mode {
            source {lappend result y x}
            common {lappend result w w}
            forward {lappend result w$half w$half}
            default {error "study: unknown body mode '$mode'"}
        }
    }
    lassign $result n1 n3 p2 p4
    return [list $n1 $p2 $n3 $p4]
}

# Body ports the loop needs beyond the fixed ones
proc ::study::body_ports {mode} {
    set ports {}
    foreach net [lsort -unique [bodies $mode]] {
        if {$net in {w wn wp}} {
            lappend ports $net
        }
    }
    return $ports
}

# Candidate 1: mixed translinear loop with a stacked input branch
proc ::study::candidate1 {sizes} {
    lassign [finger [dict get $sizes nloop]] wn ln fn
    lassign [finger [dict get $sizes ploop]] wp lp fp
    lassign [finger [dict get $sizes source]] ws ls fs
    lassign [finger [dict get $sizes sink]] wk lk fk
    set k [dict get $sizes units xstage]
    lassign [bodies [dict get $sizes bodies]] b1 b2 b3 b4
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8

    set list {}
    lappend list [device xm1 a a y $b1 $n $wn $ln $fn]
    lappend list [device xm2 b b y $b2 $p $wp $lp $fp]
    lappend list [device xm3 d3 a x $b3 $n $wn $ln [expr {$k * $fn}]]
    lappend list [device xm4 d4 b x $b4 $p $wp $lp [expr {$k * $fp}]]
    if {![dict exists $sizes ideal_branch]} {
        lappend list [device xms a bp vdd vdd $p $ws $ls $fs]
        lappend list [device xmk b bn vss vss $n $wk $lk $fk]
    }
    return [concat $list [outputs $sizes]]
}

# Candidate 2: the loop gates are driven by source followers from Y, each fed
# from a source or sink at the rails that replicates the X-stage bias, so no
# current flows through Y and nothing is stacked between the rails.
proc ::study::candidate2 {sizes} {
    lassign [finger [dict get $sizes nloop]] wn ln fn
    lassign [finger [dict get $sizes ploop]] wp lp fp
    lassign [finger [dict get $sizes pdriver]] wdp ldp fdp
    lassign [finger [dict get $sizes ndriver]] wdn ldn fdn
    lassign [finger [dict get $sizes source]] ws ls fs
    lassign [finger [dict get $sizes sink]] wk lk fk
    set k [dict get $sizes units xstage]
    lassign [bodies [dict get $sizes bodies]] b1 b2 b3 b4
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8

    set list {}
    lappend list [device xm5 vss y a a $p $wdp $ldp $fdp]
    lappend list [device xm6 vdd y b b $n $wdn $ldn $fdn]
    lappend list [device xm3 d3 a x $b3 $n $wn $ln [expr {$k * $fn}]]
    lappend list [device xm4 d4 b x $b4 $p $wp $lp [expr {$k * $fp}]]
    lappend list [device xms a bp vdd vdd $p $ws $ls $fs]
    lappend list [device xmk b bn vss vss $n $wk $lk $fk]
    return [concat $list [outputs $sizes]]
}

proc ::study::ports {sizes} {
    return [concat {y x} [output_ports $sizes] {vdd vss bp bn vcp vcn} [body_ports [dict get $sizes bodies]]]
}

# Subcircuit text with numeric sizes; every device is a kit device
proc ::study::subcircuit {name candidate sizes} {
    set lines [list ".subckt $name [ports $sizes]"]
    foreach item [candidate$candidate $sizes] {
        lassign $item device drain gate source body type w l m
        lappend lines "$device $drain $gate $source $body $type w=$w l=$l m=$m"
    }
    # damping resistor in series with the gate capacitor on d3
    if {[dict exists $sizes damping]} {
        lassign [dict get $sizes damping] width length
        lappend lines "xrc d3 dc3 vss sky130_fd_pr__res_high_po w=$width l=$length"
    }
    # ideal input-branch source and sink, for comparison only
    if {[dict exists $sizes ideal_branch]} {
        lset lines 0 "[lindex $lines 0] ibranch=1e-6"
        lappend lines "ims vdd a {ibranch}" "imk b vss {ibranch}"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}
