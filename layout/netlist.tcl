# Netlist and placement file of a layout cell

# Netlist

proc layout::number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is '$text'; only plain numbers in microns are read"
    }
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc layout::read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text "\n"] {
        regsub {\s;.*$|\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        regsub -all {\s*=\s*} $line {=} line
        lappend lines $line
    }
    return $lines
}

# Every subcircuit of the files by its name in lower case, with its ports
# and element lines; the first definition of a name counts
proc layout::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set inside ""
        foreach line [read_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$inside eq ""} {
                if {$keyword eq ".subckt"} {
                    set inside [string tolower [lindex $words 1]]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports $word
                    }
                    set elements {}
                }
                continue
            }
            if {$keyword eq ".ends"} {
                if {![dict exists $subckts $inside]} {
                    dict set subckts $inside [dict create ports $ports elements $elements]
                }
                set inside ""
                continue
            }
            lappend elements $words
        }
    }
    return $subckts
}

proc layout::read_subckt {paths cell} {
    set subckts [read_subckts $paths]
    if {![dict exists $subckts [string tolower $cell]]} {
        fail "no subcircuit $cell in [join $paths {, }]"
    }
    set devices [dict create]
    expand $subckts $cell "" {} devices
    set ports [dict get $subckts [string tolower $cell] ports]
    return [dict create ports $ports devices $devices stacks [stack_nets $ports $devices]]
}

# Devices of one subcircuit into the dict named by variable, instances of
# other subcircuits flattened. Inside an instance Xx1 the net n becomes
# Xx1/n and the device XM1 becomes Xx1/XM1.
proc layout::expand {subckts cell prefix bound variable} {
    upvar 1 $variable devices
    if {[regexp -all / $prefix] > 20} {
        fail "$prefix holds itself"
    }
    foreach words [dict get $subckts [string tolower $cell] elements] {
        set name $prefix[lindex $words 0]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
            fail "$cell: $name is neither a kit device nor a subcircuit instance"
        }
        set plain {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        set nodes [lmap node [lrange $plain 0 end-1] {
            expr {[dict exists $bound $node] ? [dict get $bound $node] : "$prefix$node"}
        }]

        if {[dict exists $subckts [string tolower $model]]} {
            foreach key {m mult} {
                if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                    fail "$cell: $name repeats $model, which is drawn only once"
                }
            }
            set ports [dict get $subckts [string tolower $model] ports]
            if {[llength $ports] != [llength $nodes]} {
                fail "$cell: $name connects [llength $nodes] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            expand $subckts $model $name/ $inner devices
            continue
        }
        if {[regexp {^sky130_fd_pr__([np])fet_} $model -> polarity]} {
            dict set devices $name [mos_device $cell $name $model $polarity $nodes $parameters]
        } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
            dict set devices $name [resistor_device $cell $name $model $nodes $parameters]
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict set devices $name [capacitor_device $cell $name $model $nodes $parameters]
        } else {
            fail "$cell: $name uses $model, which is neither a kit device that we draw nor a subcircuit"
        }
    }
}

proc layout::sizes {cell name parameters keys} {
    set values {}
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            fail "$cell: $name has no $key"
        }
        lappend values [number [dict get $parameters $key] "$key of $name"]
    }
    return $values
}

proc layout::drawable {cell name model} {
    if {[info commands ::sky130::${model}_draw] eq ""} {
        fail "$cell: the kit has no generator for $model ($name)"
    }
}

proc layout::mos_device {cell name model polarity nodes parameters} {
    if {[llength $nodes] != 4} {
        fail "$cell: $name needs drain, gate, source and body"
    }
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters {w l}] w l
    set device [dict create kind mos model $model type $polarity \
        d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3] \
        w $w l $l m 1 nf 1]
    foreach key {m nf} {
        if {[dict exists $parameters $key]} {
            set value [number [dict get $parameters $key] "$key of $name"]
            if {$value != int($value) || $value < 1} {
                fail "$cell: $key of $name must be a whole number"
            }
            dict set device $key [expr {int($value)}]
            dict set device ${key}_given 1
        }
    }
    return $device
}

proc layout::single {cell name parameters} {
    foreach key {m mult nf} {
        if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
            fail "$cell: $name has $key=[dict get $parameters $key]; only one device is drawn"
        }
    }
}

# The kit draws a high-resistance poly resistor in a few fixed widths, each
# its own model, so W picks the model.
proc layout::resistor_device {cell name model nodes parameters} {
    if {[llength $nodes] != 3} {
        fail "$cell: $name needs two ends and a body"
    }
    single $cell $name $parameters
    if {[regexp {_(\d)p(\d\d)$} $model -> whole part]} {
        set w $whole.$part
    } else {
        lassign [sizes $cell $name $parameters w] w
        set model ${model}_[string map {. p} [format %.2f $w]]
    }
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters l] l
    if {abs($l * 100 - round($l * 100)) > 1e-6} {
        fail "$cell: l of $name is $l; lengths are drawn on a 0.01 um grid"
    }
    return [dict create kind res model $model a [lindex $nodes 0] b [lindex $nodes 1] \
        body [lindex $nodes 2] w $w l $l]
}

proc layout::capacitor_device {cell name model nodes parameters} {
    if {[llength $nodes] != 2} {
        fail "$cell: $name needs a top and a bottom plate"
    }
    single $cell $name $parameters
    drawable $cell $name $model
    lassign [sizes $cell $name $parameters {w l}] w l
    return [dict create kind cap model $model top [lindex $nodes 0] bottom [lindex $nodes 1] w $w l $l]
}

# The nets of the terminals of every device
proc layout::terminals {device} {
    switch [dict get $device kind] {
        mos {set keys {d g s b}}
        res {set keys {a b body}}
        cap {set keys {top bottom}}
    }
    return [lmap key $keys {dict get $device $key}]
}

# A capacitor's top plate is drawn on metal4, which the channels never
# reach, so it must meet one resistor end or one transistor's drain or
# source, and nothing else. That terminal gets a via stack up to metal4.
proc layout::stack_nets {ports devices} {
    set stacks [dict create]
    dict for {name device} $devices {
        if {[dict get $device kind] ne "cap"} {
            continue
        }
        set top [dict get $device top]
        set uses 0
        set ends 0
        dict for {other part} $devices {
            set nets [terminals $part]
            incr uses [llength [lsearch -all -exact $nets $top]]
            switch [dict get $part kind] {
                res {set reach [lrange $nets 0 1]}
                mos {set reach [list [dict get $part d] [dict get $part s]]}
                default {set reach {}}
            }
            incr ends [llength [lsearch -all -exact $reach $top]]
        }
        if {$uses != 2 || $ends != 1 || $top in $ports} {
            fail "the top plate of $name ($top) must meet exactly one resistor end or one transistor's drain or source, and nothing else"
        }
        dict set stacks $top $name
    }
    return $stacks
}

# Placement

proc layout::members {group} {
    return [lsearch -all -inline -not -exact [lrange $group 1 end] |]
}

proc layout::read_placement {path circuit} {
    set channel [open $path]
    set text {}
    foreach line [split [read $channel] "\n"] {
        if {[string index [string trim $line] 0] ne "#"} {
            append text $line "\n"
        }
    }
    close $channel
    if {[catch {dict size $text}]} {
        fail "$path is not a list of keys and values"
    }
    set placement [dict merge [dict create fingers {} supply {} segments {} capacitors {}] $text]
    foreach key [dict keys $placement] {
        if {$key ni {substrate supply rows fingers segments capacitors}} {
            fail "$path: unknown key $key"
        }
    }
    foreach key {substrate rows} {
        if {![dict exists $placement $key]} {
            fail "$path names no $key"
        }
    }

    # A member written ?NAME is placed only where the netlist has it, such as
    # a device that a size set of zero fingers leaves out. A group left with
    # no device that way is dropped.
    set rows {}
    foreach row [dict get $placement rows] {
        set kept {}
        foreach group $row {
            set entries [list [lindex $group 0]]
            set left_out 0
            foreach entry [lrange $group 1 end] {
                if {[string index $entry 0] eq "?"} {
                    set entry [string range $entry 1 end]
                    if {![dict exists $circuit devices $entry]} {
                        incr left_out
                        continue
                    }
                }
                lappend entries $entry
            }
            if {$left_out > 0 && [llength [members $entries]] == 0} {
                continue
            }
            lappend kept $entries
        }
        lappend rows $kept
    }
    dict set placement rows $rows

    set placed {}
    foreach row [dict get $placement rows] {
        foreach group $row {
            if {[llength [members $group]] == 0} {
                fail "$path: group [lindex $group 0] holds no device"
            }
            foreach member [members $group] {
                if {![dict exists $circuit devices $member]} {
                    fail "$path: $member is not in the netlist"
                }
                if {[kind $circuit $member] eq "cap"} {
                    fail "$path: $member is a capacitor, which goes under capacitors"
                }
                if {$member in $placed} {
                    fail "$path: $member is placed twice"
                }
                lappend placed $member
            }
        }
    }
    if {[dict size [dict get $placement capacitors]] > 1} {
        fail "$path: only one capacitor can lie over the rows"
    }
    dict for {member align} [dict get $placement capacitors] {
        if {![dict exists $circuit devices $member] || [kind $circuit $member] ne "cap"} {
            fail "$path: $member is not a capacitor of the netlist"
        }
        if {$align ni {bottom middle top}} {
            fail "$path: $member is aligned '$align', not bottom, middle or top"
        }
        lappend placed $member
    }
    foreach member [dict keys [dict get $circuit devices]] {
        if {$member ni $placed} {
            fail "$path: $member is not placed"
        }
    }
    foreach key {fingers segments} {
        dict for {member count} [dict get $placement $key] {
            if {![string is integer -strict $count] || $count < 1} {
                fail "$path: $key of $member must be a whole number"
            }
        }
    }
    dict for {member count} [dict get $placement segments] {
        if {![dict exists $circuit devices $member] || [kind $circuit $member] ne "res"} {
            fail "$path: $member has segments but is not a resistor"
        }
    }
    return $placement
}

proc layout::kind {circuit name} {
    return [dict get $circuit devices $name kind]
}
