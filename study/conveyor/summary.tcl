foreach path $argv {
    set channel [open $path]; set lines [split [string trim [read $channel]] \n]; close $channel
    foreach line $lines {
        lassign $line key values
        if {$key eq "capacitor"} {puts "$path C=[format %.3g $values]"; continue}
        set out $key
        dict for {k v} $values {
            if {$k in {peak_margins quiescent_margins}} {
                if {[string match error* $v]} {append out " peak=$v"; continue}
                set w [lsort -real -stride 2 -index 1 $v]
                append out " $k=[lmap x [lrange $w 0 7] {expr {[string is double $x] ? [format %.3f $x] : $x}}]"
                continue
            }
            if {[string is double -strict $v]} {set v [format %.4g $v]}
            append out "  $k=$v"
        }
        puts $out
    }
}
