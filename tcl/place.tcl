# GROUPS
# A group list is {NAME ?COUNT? NAME ?COUNT? ...}. Without counts the units are
# shared equally. Returns {NAME COUNT ...} in the order given.
proc mocra::parse_groups {spec total} {
    if {[llength $spec] == 0} {
        return [list A $total]
    }
    set groups {}
    set counted 0
    set bare 0
    set words $spec
    while {[llength $words] > 0} {
        set words [lassign $words name]
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "mocra::tile: -groups: '$name' is not a group name, which is a letter followed by letters or digits"
        }
        if {[dict exists $groups $name]} {
            error "mocra::tile: -groups: group $name is given twice"
        }
        # Ports carry the group's name, and SPICE folds case.
        foreach other [dict keys $groups] {
            if {[string equal -nocase $other $name]} {
                error "mocra::tile: -groups: groups $other and $name differ only in case, which SPICE reads as one net"
            }
        }
        if {[llength $words] > 0 && [regexp {^[0-9]} [lindex $words 0]]} {
            set words [lassign $words count]
            if {![regexp {^[1-9][0-9]*$} $count]} {
                error "mocra::tile: -groups: the count of group $name must be a plain decimal integer of at least 1, not '$count'"
            }
            incr counted
        } else {
            set count ""
            incr bare
        }
        dict set groups $name $count
    }
    if {$counted > 0 && $bare > 0} {
        error "mocra::tile: -groups: give a count for every group or for none"
    }
    set number [dict size $groups]
    if {$bare > 0} {
        if {$total % $number != 0} {
            error "mocra::tile: -groups: $number groups cannot share $total units equally, give their counts"
        }
        foreach name [dict keys $groups] {
            dict set groups $name [expr {$total / $number}]
        }
    }
    set sum [tcl::mathop::+ {*}[dict values $groups]]
    if {$sum != $total} {
        error "mocra::tile: -groups: the counts $spec hold $sum units, the array holds $total"
    }
    return $groups
}

# ORDERS
# Each order returns one group name per cell, cell index = row * cols + col.

# Serpentine walk: even rows left to right, odd rows right to left.
proc mocra::serpentine {rows cols} {
    set walk {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set step 0} {$step < $cols} {incr step} {
            set col [expr {$row % 2 == 0 ? $step : $cols - 1 - $step}]
            lappend walk [expr {$row * $cols + $col}]
        }
    }
    return $walk
}

# Spreads the names over a sequence as evenly as their counts allow. Each step
# takes the name furthest behind its share, ties going to the earlier name.
proc mocra::spread {names counts} {
    set total [tcl::mathop::+ {*}$counts]
    set taken [lrepeat [llength $names] 0]
    set sequence {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set best_lag 0
        foreach name $names count $counts index [lsearch -all $names *] {
            if {[lindex $taken $index] >= $count} continue
            set lag [expr {$step * $count - [lindex $taken $index] * $total}]
            if {$best < 0 || $lag > $best_lag} {
                set best $index
                set best_lag $lag
            }
        }
        lset taken $best [expr {[lindex $taken $best] + 1}]
        lappend sequence [lindex $names $best]
    }
    return $sequence
}

proc mocra::order_row {groups rows cols} {
    set cells {}
    dict for {name count} $groups {
        lappend cells {*}[lrepeat $count $name]
    }
    return $cells
}

proc mocra::order_interleave {groups rows cols} {
    set cells [lrepeat [expr {$rows * $cols}] ""]
    foreach cell [serpentine $rows $cols] name [spread [dict keys $groups] [dict values $groups]] {
        lset cells $cell $name
    }
    return $cells
}

# Common centroid. Cells pair with their point reflection through the array
# centre, and a group that holds both cells of a pair keeps its centroid there.
# A group of odd count needs one cell alone: the centre cell when the array
# has one, otherwise one cell of the pair nearest the centre, whose partner
# goes to the other odd group. Every group then sits at its least residual,
# which is why at most two groups may have an odd count.
proc mocra::order_centroid {groups rows cols} {
    set total [expr {$rows * $cols}]
    set names [dict keys $groups]
    set ranked [lsort -stride 2 -index 1 -integer -decreasing [concat {*}[lmap name $names {
        list $name [dict get $groups $name]
    }]]]
    set ranked_names [dict keys $ranked]
    set odd [lmap name $ranked_names {
        if {[dict get $groups $name] % 2 == 0} continue
        set name
    }]
    if {[llength $odd] > 2} {
        error "mocra::tile: -order centroid takes at most two groups of odd count, not [llength $odd] ([join $odd {, }])"
    }

    set cells [lrepeat $total ""]
    if {$total % 2 == 1} {
        lset cells [expr {($total - 1) / 2}] [lindex $odd 0]
    } elseif {[llength $odd] == 2} {
        set best ""
        for {set cell 0} {$cell < $total / 2} {incr cell} {
            set distance [cell_offset $cell $rows $cols]
            if {$best eq "" || [lindex $distance 0] + [lindex $distance 1] < $best} {
                set best [expr {[lindex $distance 0] + [lindex $distance 1]}]
                set nearest $cell
            }
        }
        lset cells $nearest [lindex $odd 0]
        lset cells [expr {$total - 1 - $nearest}] [lindex $odd 1]
    }

    set pairs {}
    foreach cell [serpentine $rows $cols] {
        set partner [expr {$total - 1 - $cell}]
        if {$cell < $partner && [lindex $cells $cell] eq ""} {
            lappend pairs $cell
        }
    }
    set counts [lmap name $ranked_names {expr {[dict get $groups $name] / 2}}]
    foreach cell $pairs name [spread $ranked_names $counts] {
        lset cells $cell $name
        lset cells [expr {$total - 1 - $cell}] $name
    }
    return $cells
}

# Offset of a cell from the array centre in half pitches, as magnitudes.
proc mocra::cell_offset {cell rows cols} {
    set row [expr {$cell / $cols}]
    set col [expr {$cell % $cols}]
    list [expr {abs(2 * $col - ($cols - 1))}] [expr {abs(2 * $row - ($rows - 1))}]
}

proc mocra::order_cells {order groups rows cols} {
    if {$order ni {centroid interleave row}} {
        error "mocra::tile: unknown order '$order', known orders are centroid interleave row"
    }
    return [order_$order $groups $rows $cols]
}

# RESIDUAL
# Centroid offset of each group from the array centre, in pitches:
# {NAME {DX DY} ...}. The least residual of a group follows from parity alone.
# The sum over its n cells of (2 col - (cols - 1)) is an integer of the parity
# of n (cols - 1), so the offset is at least that parity over 2 n, and the same
# holds for rows.
proc mocra::residual {cells rows cols} {
    set counts [dict create]
    set sum_x [dict create]
    set sum_y [dict create]
    foreach name $cells index [lsearch -all $cells *] {
        dict incr counts $name
        dict incr sum_x $name [expr {2 * ($index % $cols) - ($cols - 1)}]
        dict incr sum_y $name [expr {2 * ($index / $cols) - ($rows - 1)}]
    }
    set result [dict create]
    foreach name [lsort -dictionary [dict keys $counts]] {
        set count [dict get $counts $name]
        dict set result $name [list [expr {[dict get $sum_x $name] / (2.0 * $count)}] \
            [expr {[dict get $sum_y $name] / (2.0 * $count)}]]
    }
    return $result
}

proc mocra::least_residual {groups rows cols} {
    set result [dict create]
    foreach name [lsort -dictionary [dict keys $groups]] {
        set count [dict get $groups $name]
        dict set result $name [list \
            [expr {($count * ($cols - 1)) % 2 / (2.0 * $count)}] \
            [expr {($count * ($rows - 1)) % 2 / (2.0 * $count)}]]
    }
    return $result
}

# Holds a placement to the least residual of its counts. Returns the groups
# that miss it, each with its residual and its least, as {NAME {DX DY LX LY}}.
proc mocra::centroid_misses {cells rows cols} {
    set groups [dict create]
    foreach name $cells {
        dict incr groups $name
    }
    set least [least_residual $groups $rows $cols]
    set misses {}
    dict for {name offset} [residual $cells $rows $cols] {
        lassign $offset dx dy
        lassign [dict get $least $name] lx ly
        if {abs(abs($dx) - $lx) > 1e-9 || abs(abs($dy) - $ly) > 1e-9} {
            lappend misses $name [list $dx $dy $lx $ly]
        }
    }
    return $misses
}
