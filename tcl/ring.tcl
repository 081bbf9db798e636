# RING
# The inner edge is rounded up to whole edge pieces and the array is centred
# in it. Returns the array's offset, the cell's size and the ring's piece list.
proc mocra::ring {type width height} {
    variable ring_pieces
    variable ring_clearance
    if {$type eq "none"} {
        return [dict create offset {0 0} size [list $width $height] pieces {} net "" band 0 well ""]
    }
    set spec [dict get $ring_pieces $type]
    set band [nm [dict get $spec width]]
    set step [nm [dict get $spec length]]
    set gap [nm $ring_clearance]

    set inner_width [expr {$step * int(ceil(double($width + 2 * $gap) / $step))}]
    set inner_height [expr {$step * int(ceil(double($height + 2 * $gap) / $step))}]
    set dx [expr {($inner_width - $width) / 2}]
    set dy [expr {($inner_height - $height) / 2}]
    set offset [list [expr {$band + $dx - $dx % 5}] [expr {$band + $dy - $dy % 5}]]

    set corner [dict get $spec corner]
    set edge [dict get $spec edge]
    set far_x [expr {$band + $inner_width}]
    set far_y [expr {$band + $inner_height}]
    set pieces {}
    foreach {x y} [list 0 0 $far_x 0 0 $far_y $far_x $far_y] {
        lappend pieces [list $corner $x $y 0]
    }
    for {set x $band} {$x < $far_x} {incr x $step} {
        lappend pieces [list $edge $x 0 0] [list $edge $x $far_y 0]
    }
    for {set y $band} {$y < $far_y} {incr y $step} {
        lappend pieces [list $edge 0 $y 90] [list $edge $far_x $y 90]
    }
    return [dict create offset $offset \
        size [list [expr {$far_x + $band}] [expr {$far_y + $band}]] \
        pieces $pieces net [dict get $spec net] band $band well [dict get $spec well]]
}
