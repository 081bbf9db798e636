# NETLIST WRITER
# The leaves' own subcircuits are copied in, so that the file stands alone.
proc mocra::leaf_subckt {leaf} {
    variable root
    set path [file join $root cells $leaf.spice]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$leaf\\s" $text]} {
        error "mocra: $path holds no subcircuit $leaf"
    }
    return [string trim $text]
}

# One instance per unit of the plan, on the nets that the strap plan gave it.
proc mocra::write_netlist {name plan ports folder} {
    set used {}
    foreach unit [dict get $plan units] {
        if {[dict get $unit leaf] ni $used} {
            lappend used [dict get $unit leaf]
        }
    }
    set lines [list "* $name, written by mocra::tile from its placement list" ""]
    foreach leaf $used {
        lappend lines [leaf_subckt $leaf] ""
    }
    dict for {net straps} [dict get $plan shielded] {
        lappend lines "* $net runs between shields on [lindex $ports end]"
    }
    lappend lines ".subckt $name [join $ports]"
    foreach unit [dict get $plan units] index [lsearch -all [dict get $plan units] *] {
        lappend lines "X$index [join [dict get $unit nets]] [dict get $unit leaf]"
    }
    lappend lines ".ends $name" ""

    set path [file join $folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}
