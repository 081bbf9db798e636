# BLOCK
# A block places tiled arrays in rows and joins their ports by block nets.
# Each port leaves its array on a straight metal4 escape, which over the
# transistor arrays is free, since they never use metal4, and over the cap
# arrays runs from their own metal4 plates and tracks. The escapes are
# found on the flattened geometry of the written array, and every shape is
# held to the spacing of the metals it lies on. Outside the arrays the block
# routes like one array of the tiler: metal4 drops into horizontal channels
# between the rows, one metal3 track a net in each channel, and metal4
# trunks right of the rows for a net in more than one channel.
#
# Sizes are in nm.
namespace eval mocra {
    variable block_route {
        line 340 array_space4 400 space4 300
        track 340 track_pitch 640 via3 320 via_reach 210 drop_reach 170 min_track 1000
        column_pitch 700 column_margin 600
        channel_margin 600 array_gap 2000 outer 500 trunk_margin 600
        sample 100 samples 12 leg_most 3000 protrude_most 800
    }
    variable block_spacing {metal1 140 metal2 140 metal3 300 metal4 300 metal5 1600}

    # The conducting planes that each painted type of the leaves and arrays
    # occupies. mimcap is the cap_unit's top plate.
    variable block_planes {
        metal1 metal1 viali metal1 via1 {metal1 metal2} metal2 metal2 via2 {metal2 metal3}
        metal3 metal3 via3 {metal3 metal4} metal4 metal4 via4 {metal4 metal5} metal5 metal5
        mimcap mimcap mimcapcontact {mimcap metal4}
    }

    # Pads and vias that take a port from its metal up to metal4, as
    # {type width length}, the length along the pad's long side.
    variable block_stack {
        metal1 {{metal1 320 380} {via1 320 320}}
        metal2 {{metal2 320 420} {via2 280 280}}
        metal3 {{metal3 340 720} {via3 320 320}}
    }
    variable block_leaves {mos cap}
}

# ARGUMENTS
proc mocra::block_options {words} {
    set options [dict create]
    if {[llength $words] % 2} {
        error "mocra::block: option [lindex $words end] has no value"
    }
    foreach {key value} $words {
        if {$key ni {-arrays -rows -ports -out}} {
            error "mocra::block: unknown option $key, known options are -arrays -out -ports -rows"
        }
        if {[dict exists $options $key]} {
            error "mocra::block: option $key is given twice"
        }
        dict set options $key $value
    }
    foreach key {-arrays -rows -ports -out} {
        if {![dict exists $options $key]} {
            error "mocra::block: option $key is missing"
        }
    }
    return $options
}

proc mocra::plain_word {word} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $word
}

# The tiler's own checks of one array, and the ports that its netlist will
# have, without drawing it.
proc mocra::block_array {name instance spec} {
    variable leaves
    variable ring_pieces
    variable block_leaves
    variable name_most
    set who "mocra::block: -arrays: $instance"
    if {![plain_word $instance]} {
        error "mocra::block: -arrays: '$instance' is not an instance name, which is a letter followed by letters, digits or _"
    }
    if {[catch {dict size $spec}]} {
        error "$who: '$spec' is not a dict of leaf, rows, cols, groups, dummies and nets"
    }
    foreach key [dict keys $spec] {
        if {$key ni {leaf rows cols groups dummies nets}} {
            error "$who: unknown key $key, known keys are cols dummies groups leaf nets rows"
        }
    }
    foreach key {leaf nets} {
        if {![dict exists $spec $key]} {
            error "$who: the key $key is missing"
        }
    }
    set leaf [dict get $spec leaf]
    if {[dict exists $leaves $leaf] && [dict get $leaves $leaf kind] ni $block_leaves} {
        error "$who: leaf $leaf cannot be routed in a block, only the transistor and cap leaves can"
    }
    set cell ${name}_$instance
    if {[string length $cell] > $name_most} {
        error "$who: the array's cell name $cell is [string length $cell] characters long, more than the $name_most that a cell name may have"
    }
    set call [list $leaf -name $cell]
    foreach {key option} {rows -rows cols -cols groups -groups dummies -dummies} {
        if {[dict exists $spec $key]} {
            lappend call $option [dict get $spec $key]
        }
    }
    if {[catch {tile_arguments {*}$call} result]} {
        error "$who: $result"
    }
    lassign $result leaf options groups

    # The ports follow from the leaf, the groups and the ring alone.
    set ring_type [dict get $options -ring]
    set ring_net [expr {$ring_type eq "none" ? "" : [dict get $ring_pieces $ring_type net]}]
    set ports [dict get [connect $leaf {} $groups "" $ring_net [dict get $options -rows] [dict get $options -cols] \
        [dict get $options -dummies]] ports]

    set nets [dict get $spec nets]
    if {[catch {dict size $nets}]} {
        error "$who: nets '$nets' is not a dict of port and block net"
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$who: port $port has no block net in nets"
        }
    }
    dict for {port net} $nets {
        if {$port ni $ports} {
            error "$who: nets names $port, which is no port of the array, whose ports are [join $ports]"
        }
        if {![plain_word $net]} {
            error "$who: the block net '$net' of port $port is not a plain net name, which is a letter followed by letters, digits or _"
        }
    }
    return [dict create cell $cell call $call ports $ports nets $nets]
}

# Checks every argument before anything is drawn. Returns the arrays, each
# with its cell, tiler call, ports and nets, the rows and the ports.
proc mocra::block_arguments {name words} {
    check_name $name mocra::block
    set options [block_options $words]
    check_out [dict get $options -out] mocra::block
    set out [dict get $options -out]

    set specs [dict get $options -arrays]
    if {[catch {dict size $specs}] || [dict size $specs] == 0} {
        error "mocra::block: -arrays must be a dict of instance name and array, not '$specs'"
    }
    set arrays [dict create]
    dict for {instance spec} $specs {
        dict set arrays $instance [block_array $name $instance $spec]
    }

    set rows [dict get $options -rows]
    if {[catch {llength $rows}] || [llength $rows] == 0} {
        error "mocra::block: -rows must be a list of rows of instance names, not '$rows'"
    }
    set placed {}
    foreach row $rows index [lsearch -all $rows *] {
        if {[catch {llength $row}] || [llength $row] == 0} {
            error "mocra::block: -rows: row $index is empty"
        }
        foreach instance $row {
            if {![dict exists $arrays $instance]} {
                error "mocra::block: -rows: unknown instance '$instance', the instances are [join [dict keys $arrays]]"
            }
            if {$instance in $placed} {
                error "mocra::block: -rows: instance $instance is placed twice"
            }
            lappend placed $instance
        }
    }
    foreach instance [dict keys $arrays] {
        if {$instance ni $placed} {
            error "mocra::block: -rows: instance $instance is not placed"
        }
    }

    # SPICE folds case, so two block nets may not differ only in it.
    set used {}
    dict for {instance array} $arrays {
        foreach net [dict values [dict get $array nets]] {
            if {$net in $used} continue
            foreach other $used {
                if {[string equal -nocase $other $net]} {
                    error "mocra::block: -arrays: block nets $other and $net differ only in case, which SPICE reads as one net"
                }
            }
            lappend used $net
        }
    }
    set ports [dict get $options -ports]
    if {[catch {llength $ports}] || [llength $ports] == 0} {
        error "mocra::block: -ports must be a list of block nets, not '$ports'"
    }
    set seen {}
    foreach port $ports {
        if {$port ni $used} {
            error "mocra::block: -ports: $port is no net of any array"
        }
        if {$port in $seen} {
            error "mocra::block: -ports: $port is given twice"
        }
        lappend seen $port
    }
    return [dict create arrays $arrays rows $rows ports $ports out $out]
}

# GEOMETRY OF AN ARRAY
# Paint of a .mag file and of every cell below it, flattened, as
# {TYPE X0 Y0 X1 Y1} in nm, and its labels as {TEXT TYPE X Y PORT}.
proc mocra::mag_paint {path {transform {1 0 0 0 1 0}}} {
    variable root
    set handle [open $path]
    set text [read $handle]
    close $handle
    set unit 10
    if {[regexp -line {^magscale (\d+) (\d+)} $text - up down]} {
        set unit [expr {10 * $up / $down}]
    }
    lassign $transform a b c d e f
    set paint {}
    set labels {}
    set type ""
    set uses {}
    set folders [dict create]
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^<< (\S+) >>$} $line - type]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]} {
            if {$type in {checkpaint labels properties}} continue
            set xs [list [expr {$a * $x0 * $unit + $b * $y0 * $unit + $c}] [expr {$a * $x1 * $unit + $b * $y1 * $unit + $c}]]
            set ys [list [expr {$d * $x0 * $unit + $e * $y0 * $unit + $f}] [expr {$d * $x1 * $unit + $e * $y1 * $unit + $f}]]
            lappend paint [list $type [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        } elseif {[regexp {^[rf]label (\S+) .*?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - layer x0 y0 x1 y1 name]} {
            set x [expr {($x0 + $x1) * $unit / 2.0}]
            set y [expr {($y0 + $y1) * $unit / 2.0}]
            set port [regexp {^port } [lindex $lines [expr {$index + 1}]]]
            lappend labels [list $name $layer [expr {round($a * $x + $b * $y + $c)}] [expr {round($d * $x + $e * $y + $f)}] $port]
        } elseif {[regexp {^use (\S+) +(\S+) ?(\S*)$} $line - cell instance folder]} {
            if {$folder ne ""} {
                dict set folders $cell $folder
            }
            lappend uses [list $cell [lindex $lines [expr {$index + 2}]]]
        }
    }
    foreach use $uses {
        lassign $use cell placement
        if {![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $placement - ua ub uc ud ue uf]} {
            error "mocra::block: $path places $cell without a transform"
        }
        set folder [expr {[dict exists $folders $cell] ? [dict get $folders $cell] : [file dirname $path]}]
        set child [file join $folder $cell.mag]
        if {![file exists $child]} {
            set child [file join $root cells $cell.mag]
        }
        # child to parent, then parent to the top
        set uc [expr {$uc * $unit}]
        set uf [expr {$uf * $unit}]
        set combined [list [expr {$a * $ua + $b * $ud}] [expr {$a * $ub + $b * $ue}] [expr {$a * $uc + $b * $uf + $c}] \
            [expr {$d * $ua + $e * $ud}] [expr {$d * $ub + $e * $ue}] [expr {$d * $uc + $e * $uf + $f}]]
        lassign [mag_paint $child $combined] more -
        lappend paint {*}$more
    }
    return [list $paint $labels]
}

# Groups the conducting paint into pieces that touch, each a net of the
# array as far as its metal shows. Returns the paint with a piece number
# appended to every shape, and drops what conducts on none of the planes.
proc mocra::paint_pieces {paint} {
    variable block_planes
    set shapes {}
    foreach shape $paint {
        if {[dict exists $block_planes [lindex $shape 0]]} {
            lappend shapes $shape
        }
    }
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set size 2000
    array set buckets {}
    foreach shape $shapes index [lsearch -all $shapes *] {
        lassign $shape type x0 y0 x1 y1
        for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
            for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
                lappend buckets($bx,$by) $index
            }
        }
    }
    foreach key [array names buckets] {
        set members $buckets($key)
        foreach i $members {
            lassign [lindex $shapes $i] type_i ax0 ay0 ax1 ay1
            set planes_i [dict get $block_planes $type_i]
            foreach j $members {
                if {$j <= $i} continue
                lassign [lindex $shapes $j] type_j bx0 by0 bx1 by1
                set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} continue
                set shared 0
                foreach plane [dict get $block_planes $type_j] {
                    if {$plane in $planes_i} {
                        set shared 1
                        break
                    }
                }
                if {!$shared} continue
                set root_i [find_root parent $i]
                set root_j [find_root parent $j]
                if {$root_i != $root_j} {
                    set parent($root_j) $root_i
                }
            }
        }
    }
    set result {}
    foreach shape $shapes index [lsearch -all $shapes *] {
        lappend result [concat $shape [find_root parent $index]]
    }
    return $result
}

proc mocra::find_root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# The piece under a label: the shape of its own type, or of a type on its
# plane, that holds its point.
proc mocra::label_piece {shapes label} {
    variable block_planes
    lassign $label name layer x y
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1 piece
        if {$layer ni [dict get $block_planes $type]} continue
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return $piece
        }
    }
    return ""
}

# OBSTACLES
# Shapes are kept per plane in square buckets so that a check reads only
# what lies near. A record is {X0 Y0 X1 Y1 OWNER SURROUNDED}: OWNER is the
# piece of an array shape, or the port of an escape already placed, and
# SURROUNDED, for a cap's top plate, the pieces of metal3 around it.
proc mocra::obstacles_add {name plane record} {
    upvar 1 $name index
    set size 2000
    lassign $record x0 y0 x1 y1
    for {set bx [expr {int(floor($x0 / double($size)))}]} {$bx <= int(floor($x1 / double($size)))} {incr bx} {
        for {set by [expr {int(floor($y0 / double($size)))}]} {$by <= int(floor($y1 / double($size)))} {incr by} {
            lappend index($plane,$bx,$by) $record
        }
    }
}

proc mocra::obstacles_near {name plane x0 y0 x1 y1} {
    upvar 1 $name index
    set size 2000
    set found {}
    for {set bx [expr {int(floor($x0 / double($size)))}]} {$bx <= int(floor($x1 / double($size)))} {incr bx} {
        for {set by [expr {int(floor($y0 / double($size)))}]} {$by <= int(floor($y1 / double($size)))} {incr by} {
            if {[info exists index($plane,$bx,$by)]} {
                lappend found {*}$index($plane,$bx,$by)
            }
        }
    }
    return $found
}

proc mocra::array_obstacles {name shapes} {
    upvar 1 $name index
    variable block_planes
    set plates {}
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1 piece
        if {$type eq "metal3"} {
            lappend plates $shape
        }
    }
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1 piece
        foreach plane [dict get $block_planes $type] {
            set around {}
            if {$plane eq "mimcap"} {
                foreach plate $plates {
                    lassign $plate - px0 py0 px1 py1 plate_piece
                    if {$px0 <= $x0 && $py0 <= $y0 && $px1 >= $x1 && $py1 >= $y1} {
                        lappend around $plate_piece
                    }
                }
            }
            obstacles_add index $plane [list $x0 $y0 $x1 $y1 $piece $around]
        }
    }
}

# Chebyshev gap between two boxes, as Magic's spacing rules measure it; 0
# where they touch or overlap.
proc mocra::box_gap {ax0 ay0 ax1 ay1 bx0 by0 bx1 by1} {
    expr {max(0, $bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}
}

# Whether the shapes of an escape keep their spacing from everything near,
# touching only pieces of their own net.
proc mocra::escape_clear {name own shapes} {
    upvar 1 $name index
    variable block_spacing
    variable block_route
    set far4 [dict get $block_route array_space4]
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        if {[dict exists $block_spacing $type]} {
            set space [dict get $block_spacing $type]
            foreach record [obstacles_near index $type [expr {$x0 - 500}] [expr {$y0 - 500}] [expr {$x1 + 500}] [expr {$y1 + 500}]] {
                lassign $record bx0 by0 bx1 by1 owner
                set gap [box_gap $x0 $y0 $x1 $y1 $bx0 $by0 $bx1 $by1]
                if {$owner eq $own} {
                    if {$gap > 0 && $gap < $space} {
                        return 0
                    }
                    continue
                }
                set need $space
                # wide metal3 and metal4 ask 0.4 um, and a cap's metal4 is kept off as far
                if {$type in {metal3 metal4} && min($bx1 - $bx0, $by1 - $by0) > 3000} {
                    set need 400
                }
                if {$type eq "metal4" && [string is integer -strict $owner]} {
                    set need $far4
                }
                if {$gap < $need} {
                    return 0
                }
            }
        }
        # cap rules: capm.11 for metal3, capm.5 and capm.8 for the vias, and
        # no metal4 over another net's plate
        set reach [lookup {metal3 1340 via3 80 via2 100 metal4 0} $type]
        if {$reach ne ""} {
            foreach record [obstacles_near index mimcap [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]] {
                lassign $record bx0 by0 bx1 by1 owner around
                if {$type eq "metal3" && $own in $around} continue
                if {$type eq "metal4" && $owner eq $own} continue
                set gap [box_gap $x0 $y0 $x1 $y1 $bx0 $by0 $bx1 $by1]
                if {$gap < $reach || ($type ne "metal3" && $gap == 0)} {
                    return 0
                }
            }
        }
    }
    return 1
}

# ESCAPES
# The shapes that take a port from PLANE at a point up to metal4, each pad
# long along AXIS.
proc mocra::stack_shapes {plane x y axis} {
    variable block_stack
    set shapes {}
    set started 0
    foreach level {metal1 metal2 metal3} {
        if {$level eq $plane} {
            set started 1
        }
        if {!$started} continue
        foreach part [dict get $block_stack $level] {
            lassign $part type width length
            if {$axis eq "x"} {
                lassign [list $length $width] size_x size_y
            } else {
                lassign [list $width $length] size_x size_y
            }
            lappend shapes [list $type [expr {$x - $size_x / 2}] [expr {$y - $size_y / 2}] \
                [expr {$x + $size_x / 2}] [expr {$y + $size_y / 2}]]
        }
    }
    return $shapes
}

# A box given along and across an escape, as {TYPE X0 Y0 X1 Y1}.
proc mocra::oriented {type along a0 a1 c0 c1} {
    if {$along eq "y"} {
        return [rect $type $c0 $a0 $c1 $a1]
    }
    return [rect $type $a0 $c0 $a1 $c1]
}

proc mocra::snap {value} {
    expr {5 * int(round($value / 5.0))}
}

# Samples of a span, its middle first and then outwards.
proc mocra::spread_samples {low high step count} {
    set middle [snap [expr {($low + $high) / 2.0}]]
    set samples [list $middle]
    for {set k 1} {$k <= $count} {incr k} {
        foreach value [list [expr {$middle + $k * $step}] [expr {$middle - $k * $step}]] {
            if {$value >= $low && $value <= $high} {
                lappend samples $value
            }
        }
    }
    return $samples
}

# An escape's line as the block continues it, far past the side, so that
# no two escapes leave through the same place.
proc mocra::reach_out {shape side} {
    set far 2000
    lassign $shape type x0 y0 x1 y1
    switch $side {
        up {set y1 [expr {$y1 + $far}]}
        down {set y0 [expr {$y0 - $far}]}
        right {set x1 [expr {$x1 + $far}]}
        left {set x0 [expr {$x0 - $far}]}
    }
    list $type $x0 $y0 $x1 $y1
}

# Finds a way out of the array for the piece OWN: from a point of one of its
# shapes, up to metal4 there or after a leg on the shape's own metal, and a
# metal4 line straight out through a side. Tries the directions in order and
# the shapes nearest that side first. Returns {side SIDE coord COORD shapes
# SHAPES protrude DEPTH}, COORD the line's centre along the side and DEPTH
# how far the pads stand out past it, or "" where nothing is clear. Pads may
# stand out only past that side, where the block's channel keeps clear.
proc mocra::escape_find {name own shapes width height directions} {
    upvar 1 $name index
    variable block_route
    set line [dict get $block_route line]
    set half [expr {$line / 2}]
    set step [dict get $block_route sample]
    set count [dict get $block_route samples]
    set leg_most [dict get $block_route leg_most]
    set protrude_most [dict get $block_route protrude_most]
    set tops {metal4 metal4 mimcapcontact metal4 via3 metal4 metal3 metal3 via2 metal3 metal2 metal2
        via1 metal2 metal1 metal1 viali metal1}
    set legs {metal1 320 metal2 320 metal3 340}
    foreach direction $directions {
        switch $direction {
            up {lassign [list y 1 $height] along sense side}
            down {lassign [list y -1 0] along sense side}
            right {lassign [list x 1 $width] along sense side}
            left {lassign [list x -1 0] along sense side}
        }
        set ranked {}
        foreach shape $shapes {
            lassign $shape type x0 y0 x1 y1 piece
            if {$piece ne $own || ![dict exists $tops $type]} continue
            if {$along eq "y"} {
                lassign [list $y0 $y1 $x0 $x1] a0 a1 c0 c1
            } else {
                lassign [list $x0 $x1 $y0 $y1] a0 a1 c0 c1
            }
            set near [expr {$sense > 0 ? $a1 : $a0}]
            lappend ranked [list [expr {abs($side - $near)}] [dict get $tops $type] $a0 $a1 $c0 $c1]
        }
        foreach item [lsort -integer -index 0 $ranked] {
            lassign $item - plane a0 a1 c0 c1
            set near [expr {$sense > 0 ? $a1 : $a0}]
            set points {}
            foreach q [spread_samples $a0 $a1 $step $count] {
                lappend points [list $q 0]
            }
            if {$plane ne "metal4"} {
                for {set leg 200} {$leg <= $leg_most} {incr leg $step} {
                    lappend points [list [expr {$near + $sense * $leg}] 1]
                }
            }
            set across_most [expr {$along eq "y" ? $width : $height}]
            foreach c [spread_samples $c0 $c1 $step $count] {
                if {$c - $half < 0 || $c + $half > $across_most} continue
                foreach point $points {
                    lassign $point q legged
                    # a via stood out past the side is covered by the line as well
                    set start [expr {$q - $sense * $half}]
                    set end [expr {$sense > 0 ? max($side, $q + $half) : min($side, $q - $half)}]
                    set line_shape [oriented metal4 $along $start $end [expr {$c - $half}] [expr {$c + $half}]]
                    if {![escape_clear index $own [list [reach_out $line_shape $direction]]]} continue
                    set extra {}
                    if {$legged} {
                        set leg_half [expr {[dict get $legs $plane] / 2}]
                        set leg_start [expr {$near - $sense * min(100, $a1 - $a0)}]
                        lappend extra [oriented $plane $along $leg_start $q [expr {$c - $leg_half}] [expr {$c + $leg_half}]]
                    }
                    foreach axis [expr {$plane eq "metal4" ? "x" : [list $along [expr {$along eq "y" ? "x" : "y"}]]}] {
                        set x [expr {$along eq "y" ? $c : $q}]
                        set y [expr {$along eq "y" ? $q : $c}]
                        set parts [concat $extra [stack_shapes $plane $x $y $axis]]
                        set inside 1
                        set protrude 0
                        foreach part $parts {
                            lassign $part - px0 py0 px1 py1
                            set limits [list 0 0 $width $height]
                            set limit_index [dict get {up 3 down 1 right 2 left 0} $direction]
                            lset limits $limit_index [expr {[lindex $limits $limit_index] + $sense * $protrude_most}]
                            lassign $limits lx0 ly0 lx1 ly1
                            if {$px0 < $lx0 || $py0 < $ly0 || $px1 > $lx1 || $py1 > $ly1} {
                                set inside 0
                            }
                            set beyond [dict get [list up [expr {$py1 - $height}] down [expr {-$py0}] \
                                right [expr {$px1 - $width}] left [expr {-$px0}]] $direction]
                            set protrude [expr {max($protrude, $beyond)}]
                        }
                        if {$inside && [escape_clear index $own $parts]} {
                            return [dict create side $direction coord $c shapes [concat $parts [list $line_shape]] \
                                protrude $protrude]
                        }
                    }
                }
            }
        }
    }
    return ""
}

# Escapes for the ports of one array that the block routes, each port
# trying its directions in the order given. Returns {PORT ESCAPE ...} in
# the array's coordinates.
proc mocra::array_escapes {path cell width height ports directions} {
    variable block_planes
    lassign [mag_paint $path] paint labels
    set shapes [paint_pieces $paint]
    array set index {}
    array_obstacles index $shapes
    # Ports with the least metal of their own, such as a lone unit's gate,
    # have the fewest ways out, so they go first.
    set owned {}
    foreach port $ports {
        set label [lsearch -inline -index 0 $labels $port]
        if {$label eq ""} {
            error "mocra::block: $cell has no label $port"
        }
        set own [label_piece $shapes $label]
        if {$own eq ""} {
            error "mocra::block: the label $port of $cell lies on no metal"
        }
        set extent 0
        foreach shape $shapes {
            lassign $shape - x0 y0 x1 y1 piece
            if {$piece eq $own} {
                incr extent [expr {$x1 - $x0 + $y1 - $y0}]
            }
        }
        lappend owned [list $port $own $extent]
    }
    set escapes [dict create]
    foreach item [lsort -integer -index 2 $owned] {
        lassign $item port own
        set found [escape_find index $own $shapes $width $height [dict get $directions $port]]
        if {$found eq ""} {
            error "mocra::block: port $port of $cell has no clear way out of its array on metal4"
        }
        dict set escapes $port $found
        set shapes_found [dict get $found shapes]
        lset shapes_found end [reach_out [lindex $shapes_found end] [dict get $found side]]
        foreach shape $shapes_found {
            lassign $shape type x0 y0 x1 y1
            foreach plane [lookup $block_planes $type] {
                obstacles_add index $plane [list $x0 $y0 $x1 $y1 "escape $port" {}]
            }
        }
    }
    return $escapes
}

# FLOOR PLAN AND ROUTES
# Where the first column of an array's escapes through one side lies, off
# the pads that those escapes stand out past it, and the room that the
# columns take.
proc mocra::column_margin {escapes side} {
    variable block_route
    set margin [dict get $block_route column_margin]
    dict for {port escape} $escapes {
        if {[dict get $escape side] eq $side} {
            set margin [expr {max($margin, [dict get $escape protrude] + [dict get $block_route space4] \
                + [dict get $block_route line] / 2)}]
        }
    }
    return $margin
}

proc mocra::side_span {escapes side count} {
    variable block_route
    if {$count == 0} {
        return 0
    }
    expr {[column_margin $escapes $side] + $count * [dict get $block_route column_pitch]}
}

# The order of one channel's tracks, as {ITEM {ITEM_BELOW 1 ...} ...}, an
# item {NET PART}. The nets in SPLIT take a lower and an upper track. Two
# drops of one net from either side share a track only where their vias
# overlap, MERGE apart or less; otherwise the net orders itself, which is
# a cycle, and it is split.
proc mocra::channel_order {drops channel split reach merge} {
    set from_below {}
    set from_above {}
    foreach drop $drops {
        lassign $drop net drop_channel part x
        if {$drop_channel != $channel} continue
        set item [list $net [expr {$net in $split ? $part : "all"}]]
        if {$part eq "lower"} {
            lappend from_below [list $item $x]
        } else {
            lappend from_above [list $item $x]
        }
    }
    set order [dict create]
    foreach low $from_below {
        lassign $low low_item low_x
        foreach high $from_above {
            lassign $high high_item high_x
            set apart [expr {abs($low_x - $high_x)}]
            if {$apart >= $reach} continue
            if {[lindex $low_item 0] eq [lindex $high_item 0] && $apart <= $merge} continue
            dict set order $high_item $low_item 1
        }
    }
    return $order
}

# The nets of the items on a cycle of an order, or {} where it has none.
# Items that nothing left lies under, or that lie under nothing left, are
# taken off until none is.
proc mocra::order_cycle {order} {
    set left [dict keys $order]
    foreach below [dict values $order] {
        lappend left {*}[dict keys $below]
    }
    set left [lsort -unique $left]
    while 1 {
        set rest {}
        set held {}
        foreach item $left {
            foreach below [dict keys [lookup $order $item]] {
                if {$below in $left} {
                    lappend rest $item
                    lappend held $below
                }
            }
        }
        set rest [lmap item [lsort -unique $rest] {
            if {$item ni $held} continue
            set item
        }]
        if {[llength $rest] == [llength $left]} {
            return [lsort -unique [lmap item $rest {lindex $item 0}]]
        }
        set left $rest
    }
}

# The left-edge packing of intervals {KEY LOW HIGH} into tracks from the
# bottom, where a net may take a track only above every net that ORDER
# puts under it. Returns {KEY TRACK ...}.
proc mocra::ordered_left_edge {intervals order} {
    set result [dict create]
    set left [lsort -integer -index 1 $intervals]
    set track 0
    while {[llength $left] > 0} {
        set end ""
        set rest {}
        set placed {}
        foreach interval $left {
            lassign $interval net low high
            set ready 1
            foreach below [dict keys [lookup $order $net]] {
                if {![dict exists $result $below] || [dict get $result $below] >= $track} {
                    if {[lsearch -exact -index 0 $intervals $below] >= 0} {
                        set ready 0
                    }
                }
            }
            if {$ready && ($end eq "" || $low > $end)} {
                lappend placed $net
                set end $high
            } else {
                lappend rest $interval
            }
        }
        if {[llength $placed] == 0} {
            error "mocra::block: bug: the order of a channel's tracks has a cycle"
        }
        foreach net $placed {
            dict set result $net $track
        }
        set left $rest
        incr track
    }
    return $result
}

# Places the arrays and routes the block nets between their escapes.
# ARRAYS holds each instance's size and nets, ESCAPES each routed port's
# escape. Returns {origins {INSTANCE {X Y} ...} shapes {...} labels
# {{NET LAYER X Y} ...} size {W H}}.
proc mocra::block_plan {rows arrays escapes ports} {
    variable block_route
    foreach {key value} $block_route {
        set $key $value
    }
    set line_half [expr {$line / 2}]
    set track_half [expr {$track / 2}]

    # SIDE COLUMNS
    # Escapes through a side turn down a column beside the array, the lowest
    # nearest it, so that no turn crosses another.
    set columns [dict create]
    foreach instance [dict keys $arrays] {
        set by_port [lookup $escapes $instance]
        foreach side {left right} {
            set exits {}
            dict for {port escape} $by_port {
                if {[dict get $escape side] eq $side} {
                    lappend exits [list [dict get $escape coord] $port]
                }
            }
            dict set columns $instance $side [lmap exit [lsort -integer -index 0 $exits] {lindex $exit 1}]
        }
    }

    # COLUMNS OF ARRAYS
    set origin_x [dict create]
    set row_right {}
    set row_height {}
    foreach row $rows {
        set first [lindex $row 0]
        set x [expr {$outer + [side_span [lookup $escapes $first] left [llength [dict get $columns $first left]]]}]
        set previous ""
        set tallest 0
        foreach instance $row {
            if {$previous ne ""} {
                set room [expr {[side_span [lookup $escapes $previous] right [llength [dict get $columns $previous right]]] \
                    + [side_span [lookup $escapes $instance] left [llength [dict get $columns $instance left]]]}]
                set x [expr {$x + max($array_gap, $room)}]
            }
            dict set origin_x $instance $x
            lassign [dict get $arrays $instance size] width height
            set x [expr {$x + $width}]
            set tallest [expr {max($tallest, $height)}]
            set previous $instance
        }
        lappend row_right [expr {$x + [side_span [lookup $escapes $previous] right [llength [dict get $columns $previous right]]]}]
        lappend row_height $tallest
    }

    # DROPS
    # Channel k lies below row k. A drop is {NET CHANNEL PART X INSTANCE
    # PORT}, PART lower where it comes up from the row below and upper where
    # it comes down from the row above.
    set drops {}
    foreach row $rows row_index [lsearch -all $rows *] {
        foreach instance $row {
            set x0 [dict get $origin_x $instance]
            lassign [dict get $arrays $instance size] width height
            dict for {port escape} [lookup $escapes $instance] {
                set net [dict get $arrays $instance nets $port]
                set side [dict get $escape side]
                set coord [dict get $escape coord]
                switch $side {
                    up {
                        lappend drops [list $net [expr {$row_index + 1}] lower [expr {$x0 + $coord}] $instance $port]
                    }
                    down {
                        lappend drops [list $net $row_index upper [expr {$x0 + $coord}] $instance $port]
                    }
                    right {
                        set column [lsearch -exact [dict get $columns $instance right] $port]
                        set x [expr {$x0 + $width + [column_margin [dict get $escapes $instance] right] + $column * $column_pitch}]
                        lappend drops [list $net $row_index upper $x $instance $port]
                    }
                    left {
                        set column [lsearch -exact [dict get $columns $instance left] $port]
                        set x [expr {$x0 - [column_margin [dict get $escapes $instance] left] - $column * $column_pitch}]
                        lappend drops [list $net $row_index upper $x $instance $port]
                    }
                }
            }
        }
    }

    # ORDER IN EACH CHANNEL
    # A net takes one track in a channel. Where a drop from below and one
    # from above of other nets pass within a line and a space of each other,
    # the net from below must take the lower track. While that order has a
    # cycle, one net of the cycle is split into a track for its drops from
    # below and one above it for its drops from above, which its trunk joins.
    set reach [expr {$line + $space4}]
    set rows_count [llength $rows]
    set split [dict create]
    set under [dict create]
    for {set channel 0} {$channel <= $rows_count} {incr channel} {
        set split_nets {}
        while 1 {
            set order [channel_order $drops $channel $split_nets $reach $via3]
            set cycle [order_cycle $order]
            if {[llength $cycle] == 0} break
            lappend split_nets [lindex [lsort $cycle] 0]
        }
        dict set split $channel $split_nets
        dict set under $channel $order
    }
    set drops [lmap drop $drops {
        lassign $drop net channel part
        if {$net ni [dict get $split $channel]} {
            lset drop 2 all
        }
        set drop
    }]

    # TRUNKS
    # A net with more than one track is joined by a trunk right of the rows.
    # The trunks are packed over their spans of levels, a channel holding
    # two levels, lower and upper.
    set levels [dict create]
    foreach drop $drops {
        lassign $drop net channel part
        dict set levels $net [expr {2 * $channel + ($part eq "upper")}] 1
    }
    set trunk_start [expr {[tcl::mathfunc::max {*}$row_right] + $trunk_margin}]
    set intervals {}
    dict for {net seen} $levels {
        if {[dict size $seen] > 1} {
            set values [dict keys $seen]
            lappend intervals [list $net [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    set trunk_x [dict create]
    dict for {net column} [left_edge $intervals] {
        dict set trunk_x $net [expr {$trunk_start + $column * $track_pitch + $line_half}]
    }

    # TRACKS
    # A track is {NET PART}, PART all, lower or upper, and the tracks of a
    # channel are packed together over their spans.
    set spans [dict create]
    foreach drop $drops {
        lassign $drop net channel part x
        set item [list $net $part]
        set span [lookup $spans $channel $item]
        if {$span eq ""} {
            set span [list $x $x]
        }
        dict set spans $channel $item [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    }
    set track_count [dict create]
    set track_y [dict create]
    set packed_all [dict create]
    dict for {channel items} $spans {
        set intervals {}
        dict for {item span} $items {
            lassign $span low high
            set net [lindex $item 0]
            if {[dict exists $trunk_x $net]} {
                set high [expr {max($high, [dict get $trunk_x $net])}]
            }
            set low [expr {$low - $via_reach}]
            set high [expr {$high + $via_reach}]
            if {$high - $low < $min_track} {
                set high [expr {$low + $min_track}]
            }
            dict set spans $channel $item [list $low $high]
            lappend intervals [list $item $low [expr {$high + $track_pitch - $track}]]
        }
        set packed [ordered_left_edge $intervals [dict get $under $channel]]
        dict set packed_all $channel $packed
        dict set track_count $channel [expr {[tcl::mathfunc::max {*}[dict values $packed]] + 1}]
    }

    # CHANNELS
    # Pads that an escape stands out past its array keep the tracks off.
    set stand_up [lrepeat $rows_count 0]
    set stand_down [lrepeat $rows_count 0]
    foreach row $rows row_index [lsearch -all $rows *] {
        foreach instance $row {
            set height [lindex [dict get $arrays $instance size] 1]
            dict for {port escape} [lookup $escapes $instance] {
                set depth [dict get $escape protrude]
                if {[dict get $escape side] eq "up"} {
                    set depth [expr {$height + $depth - [lindex $row_height $row_index]}]
                    lset stand_up $row_index [expr {max([lindex $stand_up $row_index], $depth)}]
                } elseif {[dict get $escape side] eq "down"} {
                    lset stand_down $row_index [expr {max([lindex $stand_down $row_index], $depth)}]
                }
            }
        }
    }
    set space3 [expr {$track_pitch - $track}]
    set row_base {}
    set y 0
    for {set channel 0} {$channel <= $rows_count} {incr channel} {
        set count [lookup $track_count $channel]
        set below [expr {$channel == 0 ? $outer : max($channel_margin, [lindex $stand_up [expr {$channel - 1}]] + $space3)}]
        set above [expr {$channel == $rows_count ? $outer : max($channel_margin, [lindex $stand_down $channel] + $space3)}]
        if {$count ne ""} {
            dict for {item index} [dict get $packed_all $channel] {
                lassign $item net part
                dict set track_y $net [list $channel $part] [expr {$y + $below + $track_half + $index * $track_pitch}]
            }
            set height [expr {$below + $count * $track_pitch - $space3 + $above}]
        } else {
            set height [expr {$channel == 0 || $channel == $rows_count ? $outer : 0}]
        }
        if {$channel > 0 && $channel < $rows_count} {
            set height [expr {max($height, $array_gap)}]
        }
        set y [expr {$y + $height}]
        if {$channel < $rows_count} {
            lappend row_base $y
            set y [expr {$y + [lindex $row_height $channel]}]
        }
    }
    set block_top $y

    # SHAPES
    set origins [dict create]
    set shapes {}
    foreach row $rows row_index [lsearch -all $rows *] {
        foreach instance $row {
            set x0 [dict get $origin_x $instance]
            set y0 [lindex $row_base $row_index]
            dict set origins $instance [list $x0 $y0]
            dict for {port escape} [lookup $escapes $instance] {
                foreach shape [dict get $escape shapes] {
                    lassign $shape type sx0 sy0 sx1 sy1
                    lappend shapes [list $type [expr {$x0 + $sx0}] [expr {$y0 + $sy0}] [expr {$x0 + $sx1}] [expr {$y0 + $sy1}]]
                }
            }
        }
    }
    set vias [dict create]
    foreach drop $drops {
        lassign $drop net channel part x instance port
        lassign [dict get $origins $instance] x0 y0
        lassign [dict get $arrays $instance size] width height
        set escape [dict get $escapes $instance $port]
        set y [dict get $track_y $net [list $channel $part]]
        switch [dict get $escape side] {
            up {
                lappend shapes [rect metal4 [expr {$x - $line_half}] [expr {$y0 + $height}] [expr {$x + $line_half}] [expr {$y + $drop_reach}]]
            }
            down {
                lappend shapes [rect metal4 [expr {$x - $line_half}] [expr {$y - $drop_reach}] [expr {$x + $line_half}] $y0]
            }
            right - left {
                set turn [expr {$y0 + [dict get $escape coord]}]
                set edge [expr {[dict get $escape side] eq "right" ? $x0 + $width : $x0}]
                set outside [expr {[dict get $escape side] eq "right" ? $x + $line_half : $x - $line_half}]
                lappend shapes [rect metal4 $edge [expr {$turn - $line_half}] $outside [expr {$turn + $line_half}]]
                lappend shapes [rect metal4 [expr {$x - $line_half}] [expr {$y - $drop_reach}] [expr {$x + $line_half}] [expr {$turn + $line_half}]]
            }
        }
        lappend shapes [square via3 $x $y $via3]
        dict lappend vias [list $net $channel $part] $x
    }
    dict for {channel items} $spans {
        dict for {item span} $items {
            lassign $item net part
            set y [dict get $track_y $net [list $channel $part]]
            lappend shapes [rect metal3 [lindex $span 0] [expr {$y - $track_half}] [lindex $span 1] [expr {$y + $track_half}]]
        }
    }
    dict for {net x} $trunk_x {
        set ys [dict values [dict get $track_y $net]]
        foreach key [dict keys [dict get $track_y $net]] {
            lappend shapes [square via3 $x [dict get $track_y $net $key] $via3]
            dict lappend vias [list $net {*}$key] $x
        }
        lappend shapes [rect metal4 [expr {$x - $line_half}] [expr {[tcl::mathfunc::min {*}$ys] - $drop_reach}] \
            [expr {$x + $line_half}] [expr {[tcl::mathfunc::max {*}$ys] + $drop_reach}]]
    }

    # LABELS
    # A port is labelled on its first track, off every via, because Magic
    # would put a label on a via onto the via layer.
    set labels {}
    foreach net $ports {
        if {![dict exists $track_y $net]} {
            error "mocra::block: bug: port $net has no track"
        }
        set key [lindex [lsort [dict keys [dict get $track_y $net]]] 0]
        lassign [dict get $spans [lindex $key 0] [list $net [lindex $key 1]]] low high
        set y [dict get $track_y $net $key]
        set best ""
        for {set x [expr {$low + 150}]} {$x <= $high - 150} {incr x 5} {
            set clear 1
            foreach via [dict get $vias [list $net {*}$key]] {
                if {abs($via - $x) < 300} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($best eq "" || abs($x - ($low + $high) / 2) < abs($best - ($low + $high) / 2))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "mocra::block: bug: the track of port $net has no room for its label"
        }
        lappend labels [list $net metal3 $best $y]
    }

    set right 0
    foreach shape $shapes {
        set right [expr {max($right, [lindex $shape 3])}]
    }
    foreach instance [dict keys $origins] {
        set right [expr {max($right, [lindex [dict get $origins $instance] 0] + [lindex [dict get $arrays $instance size] 0])}]
    }
    return [dict create origins $origins shapes $shapes labels $labels \
        size [list [expr {$right + $outer}] $block_top]]
}

# LAYOUT
proc mocra::write_block_layout {name plan cells folder} {
    variable root
    addpath [file join $root cells]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    drc off
    dict for {instance origin} [dict get $plan origins] {
        lassign $origin x y
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        getcell [dict get $cells $instance] child 0 0 parent [um $x]um [um $y]um
    }
    foreach shape [dict get $plan shapes] {
        paint_rect {*}$shape
    }
    foreach label [dict get $plan labels] {
        label_pin {*}$label
    }
    set here [pwd]
    cd $folder
    set code [catch {save $name} message]
    cd $here
    if {$code} {
        error $message
    }
    gds write [file join $folder $name.gds]
}

# The arrays were saved in a staging folder that is moved, so the block's
# .mag is pointed at the folder that they end up in.
proc mocra::point_uses {path cells folder} {
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp {^use (\S+) +(\S+)} $line - cell instance] && $cell in $cells} {
            set line "use $cell $instance $folder"
        }
        lappend result $line
    }
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
}

# NETLIST
# Every subcircuit of the arrays' netlists once, then one instance of each
# array on its block nets.
proc mocra::write_block_netlist {name ports arrays tiled folder} {
    set circuits [dict create]
    dict for {instance array} $arrays {
        set handle [open [dict get $tiled $instance netlist]]
        set text [read $handle]
        close $handle
        foreach paragraph [split [regsub -all {\n\s*\n} $text \x00] \x00] {
            set paragraph [string trim $paragraph]
            if {[regexp -line {^\.subckt (\S+)} $paragraph - circuit] && ![dict exists $circuits $circuit]} {
                dict set circuits $circuit $paragraph
            }
        }
    }
    set lines [list "* $name, written by mocra::block from its arrays" ""]
    dict for {circuit paragraph} $circuits {
        lappend lines $paragraph ""
    }
    lappend lines ".subckt $name [join $ports]"
    dict for {instance array} $arrays {
        set nets [lmap port [dict get $tiled $instance ports] {dict get $array nets $port}]
        lappend lines "X$instance [join $nets] [dict get $tiled $instance name]"
    }
    lappend lines ".ends $name" ""
    set path [file join $folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# PLACEMENT FILE
# The floor plan in um: each array's cell, lower-left corner and size, and
# the block's pins.
proc mocra::write_block_place {name plan cells arrays ports folder} {
    lassign [dict get $plan size] width height
    set lines [list "# $name, written by mocra::block with its layout" "block $name" \
        "size [um $width] [um $height]"]
    dict for {instance origin} [dict get $plan origins] {
        lassign $origin x y
        lassign [dict get $arrays $instance size] array_width array_height
        lappend lines "array $instance [dict get $cells $instance] [um $x] [um $y] [um $array_width] [um $array_height]"
    }
    foreach port $ports {
        lappend lines "port $port"
    }
    set handle [open [file join $folder $name.place] w]
    puts $handle [join $lines \n]
    close $handle
}

# DIRECTIONS
# A port leaves its array first toward the rows that hold more of the rest
# of its net, then the other way, then through the sides.
proc mocra::escape_directions {rows arrays routed} {
    set row_of [dict create]
    foreach row $rows row_index [lsearch -all $rows *] {
        foreach instance $row {
            dict set row_of $instance $row_index
        }
    }
    set count [llength $rows]
    set directions [dict create]
    dict for {instance array} $arrays {
        set here [dict get $row_of $instance]
        dict for {port net} [dict get $array nets] {
            if {$net ni $routed} continue
            set above 0
            set below 0
            dict for {other other_array} $arrays {
                if {$net ni [dict values [dict get $other_array nets]]} continue
                set there [dict get $row_of $other]
                incr above [expr {$there > $here}]
                incr below [expr {$there < $here}]
            }
            # On a tie, the bottom row goes up and the rest down, which is
            # into a channel between rows and, with the arrays standing on
            # their row's floor, the shorter way.
            if {$above != $below} {
                set first [expr {$above > $below ? "up" : "down"}]
            } else {
                set first [expr {$here == 0 && $count > 1 ? "up" : "down"}]
            }
            set second [expr {$first eq "up" ? "down" : "up"}]
            dict set directions $instance $port [list $first $second right left]
        }
    }
    return $directions
}

# A block writes the views that a tiled array or a bank of its name would,
# and its placement file marks them as its own, as theirs do.
proc mocra::block_claim {name out} {
    set path [file join $out place $name.place]
    if {![file exists $path]} {
        return
    }
    set handle [open $path]
    set first [gets $handle]
    close $handle
    if {[regexp {written by (mocra::\w+)} $first - owner] && $owner ne "mocra::block"} {
        error "mocra::block: $out already holds $name from $owner, and a block may not share a name with it"
    }
}

# BUILDER
# mocra::block NAME -arrays ARRAYS -rows ROWS -ports PORTS -out DIR
# Writes DIR/mag, DIR/gds, DIR/spice and DIR/place/NAME.*, and the arrays'
# views under DIR/arrays. Every view is made in a staging folder first, so
# that a block that fails leaves none behind.
proc mocra::block {name args} {
    set request [block_arguments $name $args]
    set out [dict get $request out]
    block_claim $name $out
    kit_check
    set arrays [dict get $request arrays]
    set rows [dict get $request rows]
    set ports [dict get $request ports]

    # Nets of one array port need no route unless they are pins.
    set uses [dict create]
    dict for {instance array} $arrays {
        foreach net [dict values [dict get $array nets]] {
            dict incr uses $net
        }
    }
    set routed {}
    dict for {net count} $uses {
        if {$count > 1 || $net in $ports} {
            lappend routed $net
        }
    }

    set made_out [expr {![file exists $out]}]
    set stage [file join $out .stage_$name]
    set code [catch {
        file delete -force $stage
        file mkdir $stage
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            cellname delete $name
        }

        # ARRAYS
        set array_out [file join $stage arrays]
        set tiled [dict create]
        set cells [dict create]
        dict for {instance array} $arrays {
            dict set tiled $instance [tile {*}[dict get $array call] -out $array_out]
            dict set cells $instance [dict get $tiled $instance name]
            dict set arrays $instance size [dict get $tiled $instance size]
        }

        # ESCAPES
        set directions [escape_directions $rows $arrays $routed]
        set escapes [dict create]
        dict for {instance array} $arrays {
            set wanted [dict keys [lookup $directions $instance]]
            if {[llength $wanted] == 0} continue
            lassign [dict get $array size] width height
            dict set escapes $instance [array_escapes [file join $array_out mag [dict get $cells $instance].mag] \
                [dict get $cells $instance] $width $height $wanted [dict get $directions $instance]]
        }

        set plan [block_plan $rows $arrays $escapes $ports]
        write_block_layout $name $plan $cells $stage
        set final [file normalize [file join $out arrays mag]]
        point_uses [file join $stage $name.mag] [dict values $cells] $final
        write_block_netlist $name $ports $arrays $tiled $stage
        write_block_place $name $plan $cells $arrays $ports $stage

        # MOVE IN
        foreach kind {mag gds spice place} {
            foreach folder [list [file join $out $kind] [file join $out arrays $kind]] {
                if {[file exists $folder] && ![file isdirectory $folder]} {
                    error "$folder is not a folder"
                }
            }
        }
        foreach kind {mag gds spice place} {
            file mkdir [file join $out arrays $kind]
            foreach path [glob -nocomplain -directory [file join $array_out $kind] *] {
                file rename -force $path [file join $out arrays $kind [file tail $path]]
            }
        }
        foreach kind {mag gds spice place} {
            file mkdir [file join $out $kind]
            file rename -force [file join $stage $name.$kind] [file join $out $kind $name.$kind]
        }
    } message]
    catch {file delete -force $stage}
    if {$code} {
        if {$made_out} {
            catch {file delete $out}
        }
        error "mocra::block: $name was not written: $message"
    }

    lassign [dict get $plan size] width height
    return [dict create name $name size [dict get $plan size] area_um2 [expr {$width * $height / 1.0e6}] \
        origins [dict get $plan origins] cells $cells ports $ports \
        labelled [lmap label [dict get $plan labels] {lindex $label 0}] \
        mag [file join $out mag $name.mag] gds [file join $out gds $name.gds] netlist [file join $out spice $name.spice] \
        place [file join $out place $name.place]]
}
