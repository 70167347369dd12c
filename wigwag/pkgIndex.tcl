# One package a file, wigwag::NAME from NAME.tcl

# The index is read inside Tcl's own lookup, so its names stay in a procedure
# of their own and leave the lookup's dir and file alone.
apply {{dir} {
    foreach name {ac corners decks doc figures hf mc measure powerup prediction recover sizes step thd} {
        package ifneeded wigwag::$name 1.0 [list source [file join $dir $name.tcl]]
    }
}} $dir
