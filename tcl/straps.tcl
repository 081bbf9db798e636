# STRAP PLAN
# Every net of more than one pin is strapped in horizontal channels between
# the rows. A pin leaves its unit on a vertical stub, up into the channel above
# its row or down into the channel below, and lands with a via on its net's
# track there. A channel has a lower half for stubs from the row below and an
# upper half for stubs from the row above, so that no two stubs meet. A net
# with tracks in more than one half-channel, or with rails in several rows, is
# joined by a vertical trunk right of the array. Stubs and trunks share one
# metal and tracks take another, on metals that the leaves leave free. Tracks
# and trunks are packed by the left-edge method.
#
# Sizes are in um in the tables and in nm everywhere else.
namespace eval mocra {
    variable spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6}
    variable overhang {metal1 0.05 metal2 0.05 metal3 0.05 metal4 0.05 metal5 0.15}

    # A tier is one set of metals. Tier 0 runs nearest the row.
    variable route_kinds {
        res {
            xgap 0 near 0.2 far 0.2 trunk_margin 0.4 min_track 1.0
            tiers {
                {stub metal1 stub_width 0.35 track metal2 track_width 0.32 via via1 via_size 0.32
                 trunk metal1 trunk_width 0.32}
            }
        }
        mos {
            xgap 0 near 0.2 far 0.2 trunk_margin 0.4 min_track 1.0
            rail_via via1 rail_via_size 0.26
            tiers {
                {stub metal2 stub_width 0.14 track metal3 track_width 0.34 via via2 via_size 0.28
                 trunk metal2 trunk_width 0.28}
            }
        }
        # A cap_unit's metal3 must keep 1.34 um from an unrelated capm
        # (capm.11), hence the gaps between columns and rows and the margins.
        cap {
            xgap 0.6 ygap 0.6 near 0.3 far 0.9 trunk_margin 1.0 tie_margin 1.0 min_track 1.0
            tiers {
                {stub metal3 stub_width 0.34 track metal4 track_width 0.34 via via3 via_size 0.32
                 trunk metal3 trunk_width 0.34}
                {stub metal5 stub_width 1.6 track metal4 track_width 1.2 via via4 via_size 1.18
                 trunk metal5 trunk_width 1.6}
            }
        }
    }

    # Where each pin's stub starts, in leaf coordinates, with the via that
    # brings the pin up to the stub metal and a pad on the pin's metal around
    # it, given as offsets from the start. A rail pin is a band along the row
    # that abutting units continue. The cap_unit's top plate is reached off its
    # own via3 patch, because Magic refuses a via4 stacked on it.
    variable stubs {
        res_unit {
            A {x 0.5 y 0.42 dir down tier 0}
            B {x 0.5 y 13.08 dir up tier 0}
        }
        res_unit_wide {
            A {x 0.67 y 0.42 dir down tier 0}
            B {x 0.67 y 7.70 dir up tier 0}
        }
        cap_unit {
            BOT {x 1.0 y 0.5 dir down tier 0}
            TOP {x 4.0 y 2.0 dir down tier 1 via via4 via_size 1.18 pad {metal4 -0.59 -0.59 0.59 1.0}}
        }
        npair_unit {
            DA {x 0.335 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            GA {x 0.73 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            S {x 1.125 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            GB {x 1.52 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            DB {x 1.915 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
        }
        nmirror_finger {
            D {x 0.335 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            G {x 0.98 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            S {rail metal1 y0 0.0 y1 0.3}
        }
        ppair_long {
            DA {x 0.335 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            GA {x 1.48 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            S {x 2.625 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            GB {x 3.77 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            DB {x 4.915 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
        }
        nmirror_long {
            D {x 0.335 y 1.5 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            G {x 2.48 y 3.005 dir up tier 0 via via1 via_size 0.32 pad {metal1 -0.16 -0.19 0.16 0.19}}
            S {rail metal1 y0 0.0 y1 0.3}
        }
        ndummy {
            TIE {x 0.73 y 3.005 dir up tier 0 via via1 via_size 0.26}
        }
    }
    foreach {copy from} {ppair_unit npair_unit pmirror_finger nmirror_finger pmirror_long nmirror_long pdummy ndummy} {
        dict set stubs $copy [dict get $stubs $from]
    }
    unset copy from
}

# HELPERS
# A dict value, or "" where the key is missing.
proc mocra::lookup {value args} {
    if {[dict exists $value {*}$args]} {
        return [dict get $value {*}$args]
    }
    return ""
}

proc mocra::rect {layer x0 y0 x1 y1} {
    list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc mocra::square {layer x y size} {
    set half [expr {$size / 2}]
    list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Column of every interval {KEY LOW HIGH}, as {KEY COLUMN ...}, in the fewest
# columns where no two intervals of a column overlap or touch.
proc mocra::left_edge {intervals} {
    set ends {}
    set result [dict create]
    foreach interval [lsort -real -index 1 [lsort -index 0 $intervals]] {
        lassign $interval key low high
        set column 0
        while {$column < [llength $ends] && [lindex $ends $column] >= $low} {
            incr column
        }
        if {$column == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $column $high
        }
        dict set result $key $column
    }
    return $result
}

# A line narrower than a via it meets gets a pad there as wide as the via and
# longer by the overhang at both ends, so that Magic's one-direction surround
# holds along the line.
proc mocra::via_pad {layer width x y size extra} {
    if {$width >= $size} {
        return {}
    }
    set half [expr {$size / 2}]
    list [rect $layer [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]]
}

proc mocra::step {tier part} {
    variable spacing
    expr {[nm [dict get $tier ${part}_width]] + [nm [dict get $spacing [dict get $tier $part]]]}
}

# NETS OF EACH UNIT
# The net of each leaf port of a lone unit. The body goes to the ring's net,
# and with no ring to the net its own ring would give it, so that a pfet's
# well never lands on VSS.
proc mocra::unit_nets {leaf ring_net} {
    variable leaves
    variable ring_pieces
    set nets {}
    foreach port [dict get $leaves $leaf ports] {
        if {$port ne "SUB"} {
            lappend nets $port
        } elseif {$ring_net ne ""} {
            lappend nets $ring_net
        } else {
            lappend nets [dict get $ring_pieces [dict get $leaves $leaf ring] net]
        }
    }
    return $nets
}

# Gives every unit its orientation and the net of each leaf port, and returns
# {units PLACEMENT ports PORTS}. Ports of their own take the group's name as a
# prefix when there are two groups or more. The second group of a pair leaf
# is mirrored, so that its A and B devices swap sides.
proc mocra::connect {leaf placement groups connect ring_net rows cols {rings 0} {shields {}}} {
    variable leaves
    set shared [dict get $leaves $leaf shared]
    set ports [dict get $leaves $leaf ports]
    set names [dict keys $groups]
    set base [unit_nets $leaf $ring_net]
    set mirror [expr {[dict get $leaves $leaf groups] == 2 && [llength $names] == 2}]

    set units {}
    foreach unit $placement {
        set group [dict get $unit group]
        set prefix [expr {[llength $names] > 1 ? "${group}_" : ""}]
        set nets {}
        foreach port $ports net $base {
            lappend nets [expr {$port eq "SUB" || $port in $shared ? $net : "$prefix$port"}]
        }
        dict set unit nets $nets
        if {$mirror && $group eq [lindex $names 1]} {
            dict set unit orient h
        }
        lappend units $unit
    }

    # A series group chains its units in serpentine order. Each unit takes the
    # chain in at one head and out at the other, alternating, so that every
    # link joins two heads on the same side of their rows.
    if {$connect eq "series"} {
        foreach name $names {
            set prefix [expr {[llength $names] > 1 ? "${name}_" : ""}]
            set chain {}
            foreach cell [serpentine $rows $cols] {
                if {[dict get [lindex $units $cell] group] eq $name} {
                    lappend chain $cell
                }
            }
            set last [expr {[llength $chain] - 1}]
            foreach cell $chain step [lsearch -all $chain *] {
                set in [expr {$step == 0 ? "${prefix}A" : "${prefix}s$step"}]
                set out [expr {$step == $last ? "${prefix}B" : "${prefix}s[expr {$step + 1}]"}]
                set heads [expr {$step % 2 == 0 ? [list $in $out] : [list $out $in]}]
                set unit [lindex $units $cell]
                dict set unit nets [lreplace [dict get $unit nets] 0 1 {*}$heads]
                lset units $cell $unit
            }
        }
    }

    set external {}
    foreach name $names {
        set prefix [expr {[llength $names] > 1 ? "${name}_" : ""}]
        foreach port $ports {
            if {$port ne "SUB" && $port ni $shared} {
                lappend external $prefix$port
            }
        }
    }
    foreach port $ports net $base {
        if {($port eq "SUB" || $port in $shared) && $net ni $external} {
            lappend external $net
        }
    }
    if {$ring_net ne "" && $ring_net ni $external} {
        lappend external $ring_net
    }

    # DUMMIES
    # Rings of dummy units around the active grid, every terminal on the
    # ring's net. Their rows and columns run past the active grid's.
    set dummy ""
    if {$rings > 0} {
        set dummy [dict get $leaves $leaf dummy]
        set nets [lrepeat [llength [dict get $leaves $dummy ports]] $ring_net]
        for {set row -$rings} {$row < $rows + $rings} {incr row} {
            for {set col -$rings} {$col < $cols + $rings} {incr col} {
                if {$row >= 0 && $row < $rows && $col >= 0 && $col < $cols} continue
                lappend units [dict create leaf $dummy row $row col $col group "" orient 0 dummy 1 nets $nets]
            }
        }
    }
    return [dict create units $units ports $external ring_net $ring_net dummies $rings dummy $dummy \
        shields $shields]
}

# PINS
# Every routed pin of every unit as {net port x slot boundary half tier}, x in
# nm from the array's left edge and slot the unit's row in the grid that
# dummies widen, and every rail as {net {port rows}}. Each unit carries its x
# and slot already.
proc mocra::route_pins {units} {
    variable leaves
    variable stubs
    set pins {}
    set rails [dict create]
    foreach unit $units {
        set leaf [dict get $unit leaf]
        set leaf_w [nm [dict get $leaves $leaf width]]
        set slot [dict get $unit slot]
        foreach port [dict get $leaves $leaf ports] net [dict get $unit nets] {
            if {![dict exists $stubs $leaf $port]} continue
            set stub [dict get $stubs $leaf $port]
            if {[dict exists $stub rail]} {
                set rows [lsort -unique -integer [concat [lookup $rails $net rows] $slot]]
                dict set rails $net [dict create port $port leaf $leaf rows $rows]
                continue
            }
            set x [nm [dict get $stub x]]
            if {[dict get $unit orient] eq "h"} {
                set x [expr {$leaf_w - $x}]
            }
            set x [expr {[dict get $unit x] + $x}]
            if {[dict get $stub dir] eq "up"} {
                lappend pins [list $net $port $x $slot [expr {$slot + 1}] lower [dict get $stub tier] $leaf]
            } else {
                lappend pins [list $net $port $x $slot $slot upper [dict get $stub tier] $leaf]
            }
        }
    }
    return [list $pins $rails]
}

# Packs the straps of one half-channel tier, or the trunks of one tier, into
# columns. A shielded net takes three columns of its own, its shields on
# either side, ahead of the rest, which are packed by the left-edge method.
proc mocra::pack {intervals bundles} {
    set columns [dict create]
    set next 0
    foreach net $bundles {
        dict set columns $net/lo $next
        dict set columns $net [expr {$next + 1}]
        dict set columns $net/hi [expr {$next + 2}]
        incr next 3
    }
    set rest {}
    foreach interval $intervals {
        if {![dict exists $columns [lindex $interval 0]]} {
            lappend rest $interval
        }
    }
    dict for {strap column} [left_edge $rest] {
        dict set columns $strap [expr {$next + $column}]
    }
    return $columns
}

# GEOMETRY
# Returns {units PLACEMENT shapes {{LAYER X0 Y0 X1 Y1} ...} labels
# {{NET LAYER X Y} ...} ties {{LAYER WIDTH Y X TIER} ...} shielded {NET
# {{LAYER Y_LOW Y Y_HIGH} ...}} size {W H} pitch {X Y}}, all in nm, with every
# unit's lower-left corner in the placement.
# A strap is a net's track or trunk, or a shield, which is named NET/lo or
# NET/hi and belongs to the ring's net. Every strap of the ring's net ends at
# the array's left edge as a tie, which the tiler joins to the ring.
proc mocra::strap_plan {leaf connected rows cols} {
    variable leaves
    variable route_kinds
    variable stubs
    variable overhang
    set route [dict get $route_kinds [dict get $leaves $leaf kind]]
    set tiers [dict get $route tiers]
    set ring_net [dict get $connected ring_net]
    set shields [dict get $connected shields]
    set rings [dict get $connected dummies]
    set dummy [dict get $connected dummy]
    set leaf_w [nm [dict get $leaves $leaf width]]
    set leaf_h [nm [dict get $leaves $leaf height]]
    set gap [nm [dict get $route xgap]]
    set slot_rows [expr {$rows + 2 * $rings}]
    set slot_cols [expr {$cols + 2 * $rings}]

    # COLUMNS
    # Dummy columns take the dummy leaf's width, and a narrower dummy in an
    # active column is centred in it.
    set left 0
    if {($rings > 0 || [llength $shields] > 0) && [dict exists $route tie_margin]} {
        set left [nm [dict get $route tie_margin]]
    }
    set dummy_w [expr {$dummy eq "" ? $leaf_w : [nm [dict get $leaves $dummy width]]}]
    set col_x {}
    set x $left
    for {set col 0} {$col < $slot_cols} {incr col} {
        lappend col_x $x
        set width [expr {$col < $rings || $col >= $rings + $cols ? $dummy_w : $leaf_w}]
        set x [expr {$x + $width + $gap}]
    }
    set array_w [expr {$x - $gap}]
    set active_right [expr {[lindex $col_x [expr {$rings + $cols - 1}]] + $leaf_w}]
    set pitch_x [expr {$leaf_w + $gap}]

    set units {}
    foreach unit [dict get $connected units] {
        set col [expr {[dict get $unit col] + $rings}]
        set width [nm [dict get $leaves [dict get $unit leaf] width]]
        set room [expr {$col < $rings || $col >= $rings + $cols ? $dummy_w : $leaf_w}]
        set shift [expr {($room - $width) / 2}]
        dict set unit x [expr {[lindex $col_x $col] + $shift - $shift % 5}]
        dict set unit slot [expr {[dict get $unit row] + $rings}]
        lappend units $unit
    }
    lassign [route_pins $units] pins rails

    # NETS TO STRAP
    # A net is strapped when it has more than one pin, or rails in more than
    # one row, and trunked when its straps lie in more than one half-channel.
    # The ring's net is never trunked, because each of its straps is tied.
    set halves [dict create]
    set pin_count [dict create]
    foreach pin $pins {
        lassign $pin net - - - boundary half tier
        dict incr pin_count $net
        dict set halves $net [list $boundary $half $tier] 1
    }
    set strapped {}
    set trunked {}
    foreach net [lsort -unique [concat [dict keys $pin_count] [dict keys $rails]]] {
        set count [lookup $pin_count $net]
        set count [expr {$count eq "" ? 0 : $count}]
        set rail_rows [llength [lookup $rails $net rows]]
        if {$count + $rail_rows <= 1} continue
        lappend strapped $net
        if {$net eq $ring_net} continue
        if {[dict size [lookup $halves $net]] > 1 || $rail_rows > 1 || ($rail_rows > 0 && $count > 0)} {
            lappend trunked $net
        }
    }
    foreach net $shields {
        if {$net eq $ring_net} {
            error "mocra::tile: -shield: $net is the ring's net, which the shields are tied to"
        }
        if {$net ni $strapped || ![dict exists $pin_count $net]} {
            error "mocra::tile: -shield: $net is no strapped net of this array"
        }
    }

    # TRUNKS
    # Half-channels and rails are ordered bottom up by level, and the trunks of
    # one tier are packed over their spans of levels.
    set trunk_x [dict create]
    set trunk_tier [dict create]
    set right $array_w
    set zone [expr {$array_w + [nm [dict get $route trunk_margin]]}]
    foreach tier $tiers tier_index [lsearch -all $tiers *] {
        set intervals {}
        set bundles {}
        foreach net $trunked {
            set levels {}
            foreach key [dict keys [lookup $halves $net]] {
                lassign $key boundary half pin_tier
                if {$pin_tier == $tier_index} {
                    lappend levels [expr {2 * $boundary + ($half eq "upper")}]
                }
            }
            if {$tier_index == 0} {
                foreach row [lookup $rails $net rows] {
                    lappend levels [expr {2 * $row + 1.5}]
                }
            }
            if {[llength $levels] == 0} continue
            lappend intervals [list $net [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
            dict set trunk_tier $net $tier_index
            if {$net in $shields} {
                lappend bundles $net
                dict set trunk_tier $net/lo $tier_index
                dict set trunk_tier $net/hi $tier_index
            }
        }
        if {[llength $intervals] == 0} continue
        set width [nm [dict get $tier trunk_width]]
        set step [step $tier trunk]
        set columns [pack $intervals $bundles]
        dict for {strap column} $columns {
            dict set trunk_x $strap [expr {$zone + $column * $step + $width / 2}]
        }
        set right [expr {$zone + [tcl::mathfunc::max {*}[dict values $columns]] * $step + $width}]
        set zone [expr {$right + $step - $width}]
    }

    # TRACKS
    # Each half-channel tier, keyed {BOUNDARY HALF TIER}, packs its straps
    # over their x spans, trunk included, each span at least min_track long.
    # A strap of the ring's net starts at the array's left edge, and a shield
    # runs from there to its net's far shield trunk or track end.
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net - x - boundary half tier
        if {$net ni $strapped} continue
        set key [list $boundary $half $tier]
        set span [lookup $spans $key $net]
        if {$span eq ""} {
            set span [list $x $x]
        }
        dict set spans $key $net [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    }
    set track_index [dict create]
    set track_count [dict create]
    set least [nm [dict get $route min_track]]
    dict for {key nets} $spans {
        set tier [lindex $tiers [lindex $key 2]]
        set reach [expr {[nm [dict get $tier via_size]] / 2 + [nm [dict get $overhang [dict get $tier track]]]}]
        set bundles {}
        dict for {net span} $nets {
            lassign $span low high
            if {[dict exists $trunk_x $net]} {
                set high [expr {max($high, [dict get $trunk_x $net])}]
            }
            set low [expr {$low - $reach}]
            set high [expr {$high + $reach}]
            if {$high - $low < $least} {
                set low [expr {($low + $high - $least) / 2}]
                set low [expr {$low - $low % 5}]
                set high [expr {$low + $least}]
            }
            if {$net eq $ring_net} {
                set low 0
            }
            dict set spans $key $net [list $low $high]
            if {$net in $shields} {
                lappend bundles $net
                set far [expr {[dict exists $trunk_x $net/hi] ? [dict get $trunk_x $net/hi] + $reach : $high}]
                dict set spans $key $net/lo [list 0 $far]
                dict set spans $key $net/hi [list 0 $far]
            }
        }
        set intervals {}
        dict for {strap span} [dict get $spans $key] {
            lappend intervals [list $strap {*}[lrange $span 0 0] \
                [expr {[lindex $span 1] + [step $tier track] - [nm [dict get $tier track_width]]}]]
        }
        set columns [pack $intervals $bundles]
        dict set track_index $key $columns
        dict set track_count $key [expr {[tcl::mathfunc::max {*}[dict values $columns]] + 1}]
    }

    # CHANNELS
    # Every lower half is as tall as the tallest lower half, and every upper
    # half as the tallest upper half, so that the row pitch is uniform and
    # centroids hold in um as they do in pitches. Within a half, each tier
    # starts where the tier before it ends.
    set near [nm [dict get $route near]]
    set far [nm [dict get $route far]]
    set tier_start [dict create]
    foreach half {lower upper} {
        set tall($half) 0
        for {set boundary 0} {$boundary <= $slot_rows} {incr boundary} {
            set height $near
            foreach tier $tiers tier_index [lsearch -all $tiers *] {
                dict set tier_start [list $boundary $half $tier_index] $height
                set count [lookup $track_count [list $boundary $half $tier_index]]
                if {$count ne ""} {
                    set height [expr {$height + $count * [step $tier track]}]
                }
            }
            if {$height > $near} {
                set tall($half) [expr {max($tall($half), $height + $far)}]
            }
        }
    }
    if {$slot_rows > 1 && [dict exists $route ygap]} {
        set tall(upper) [expr {max($tall(upper), [nm [dict get $route ygap]] - $tall(lower))}]
    }
    set bottom $tall(upper)
    set row_pitch [expr {$leaf_h + $tall(lower) + $tall(upper)}]
    set track_y [dict create]
    dict for {key straps} $spans {
        lassign $key boundary half tier_index
        set tier [lindex $tiers $tier_index]
        dict for {strap span} $straps {
            set offset [expr {[dict get $tier_start $key] + [dict get $track_index $key $strap] * [step $tier track] \
                + [nm [dict get $tier track_width]] / 2}]
            if {$half eq "lower"} {
                set y [expr {$bottom + ($boundary - 1) * $row_pitch + $leaf_h + $offset}]
            } else {
                set y [expr {$bottom + $boundary * $row_pitch - $offset}]
            }
            dict set track_y $strap $key $y
        }
    }

    # SHAPES
    set shapes {}
    foreach pin $pins {
        lassign $pin net port x slot boundary half tier_index pin_leaf
        if {$net ni $strapped} continue
        set tier [lindex $tiers $tier_index]
        set stub [dict get $stubs $pin_leaf $port]
        set start [expr {$bottom + $slot * $row_pitch + [nm [dict get $stub y]]}]
        set y [dict get $track_y $net [list $boundary $half $tier_index]]
        set sense [expr {$y < $start ? -1 : 1}]
        set stub_layer [dict get $tier stub]
        set width [nm [dict get $tier stub_width]]
        set extra [nm [dict get $overhang $stub_layer]]
        set begin $start
        if {[dict exists $stub via]} {
            set size [nm [dict get $stub via_size]]
            lappend shapes [square [dict get $stub via] $x $start $size]
            lappend shapes {*}[via_pad $stub_layer $width $x $start $size $extra]
            set begin [expr {$start - $sense * ($size / 2 + $extra)}]
        }
        if {[dict exists $stub pad]} {
            lassign [dict get $stub pad] layer dx0 dy0 dx1 dy1
            lappend shapes [rect $layer [expr {$x + [nm $dx0]}] [expr {$start + [nm $dy0]}] \
                [expr {$x + [nm $dx1]}] [expr {$start + [nm $dy1]}]]
        }
        set via [nm [dict get $tier via_size]]
        set end [expr {$y + $sense * ($via / 2 + $extra)}]
        lappend shapes [rect $stub_layer [expr {$x - $width / 2}] $begin [expr {$x + $width / 2}] $end]
        lappend shapes {*}[via_pad $stub_layer $width $x $y $via $extra]
        lappend shapes [square [dict get $tier via] $x $y $via]
    }
    set ties {}
    set shielded [dict create]
    dict for {key straps} $spans {
        set tier_index [lindex $key 2]
        set tier [lindex $tiers $tier_index]
        set width [nm [dict get $tier track_width]]
        set half [expr {$width / 2}]
        dict for {strap span} $straps {
            set y [dict get $track_y $strap $key]
            lappend shapes [rect [dict get $tier track] [lindex $span 0] [expr {$y - $half}] [lindex $span 1] [expr {$y + $half}]]
            if {$strap eq $ring_net || [string match */lo $strap] || [string match */hi $strap]} {
                lappend ties [list [dict get $tier track] $width $y [lindex $span 0] $tier_index]
            }
            if {$strap in $shields} {
                dict lappend shielded $strap [list [dict get $tier track] \
                    [dict get $track_y $strap/lo $key] $y [dict get $track_y $strap/hi $key]]
            }
        }
    }

    # A trunk has a via at each of its net's tracks and rails, and a shield
    # trunk at each of its net's shield tracks.
    dict for {strap x} $trunk_x {
        set tier [lindex $tiers [dict get $trunk_tier $strap]]
        set via [nm [dict get $tier via_size]]
        set ends {}
        set net [lindex [split $strap /] 0]
        set joined [expr {$net eq $strap ? [list $net] : [list $net/lo $net/hi]}]
        foreach track $joined {
            foreach {key y} [lookup $track_y $track] {
                lappend shapes [square [dict get $tier via] $x $y $via]
                lappend ends $y
            }
        }
        if {$net eq $strap && [dict exists $rails $net]} {
            set rail [dict get $stubs [dict get $rails $net leaf] [dict get $rails $net port]]
            set size [nm [dict get $route rail_via_size]]
            foreach row [dict get $rails $net rows] {
                set y0 [expr {$bottom + $row * $row_pitch + [nm [dict get $rail y0]]}]
                set y1 [expr {$bottom + $row * $row_pitch + [nm [dict get $rail y1]]}]
                set y [expr {($y0 + $y1) / 2}]
                set layer [dict get $rail rail]
                lappend shapes [rect $layer $active_right $y0 [expr {$x + $size / 2 + [nm [dict get $overhang $layer]]}] $y1]
                lappend shapes [square [dict get $route rail_via] $x $y $size]
                lappend ends $y
            }
            set via [expr {max($via, $size)}]
        }
        set reach [expr {$via / 2 + [nm [dict get $overhang [dict get $tier trunk]]]}]
        set width [nm [dict get $tier trunk_width]]
        lappend shapes [rect [dict get $tier trunk] [expr {$x - $width / 2}] \
            [expr {[tcl::mathfunc::min {*}$ends] - $reach}] [expr {$x + $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$ends] + $reach}]]
    }

    # LABELS
    # One label a port: on its trunk, else on its first track, else on a
    # rail or the leaf's own pin. A label on a strap sits halfway between its
    # first two vias, because Magic would put one on a via onto the via layer.
    # The ring's net is labelled on the ring.
    set via_x [dict create]
    foreach pin $pins {
        lassign $pin net - x - boundary half tier
        dict lappend via_x [list $net $boundary $half $tier] $x
    }
    set labels {}
    set placed {}
    foreach unit $units {
        dict set unit y [expr {$bottom + [dict get $unit slot] * $row_pitch}]
        lappend placed $unit
    }
    foreach net [dict get $connected ports] {
        if {$net eq $ring_net} continue
        if {[dict exists $trunk_x $net]} {
            set tier [lindex $tiers [dict get $trunk_tier $net]]
            set ys [dict values [lookup $track_y $net]]
            if {[dict exists $rails $net]} {
                set rail [dict get $stubs [dict get $rails $net leaf] [dict get $rails $net port]]
                foreach row [dict get $rails $net rows] {
                    lappend ys [expr {$bottom + $row * $row_pitch + ([nm [dict get $rail y0]] + [nm [dict get $rail y1]]) / 2}]
                }
            }
            lassign [lsort -integer $ys] first second
            set y [expr {($first + $second) / 2}]
            lappend labels [list $net [dict get $tier trunk] [dict get $trunk_x $net] [expr {$y - $y % 5}]]
        } elseif {[dict exists $track_y $net]} {
            set key [lindex [dict keys [dict get $track_y $net]] 0]
            set tier [lindex $tiers [lindex $key 2]]
            lassign [lsort -integer [dict get $via_x [list $net {*}$key]]] first second
            set x [expr {($first + $second) / 2}]
            lappend labels [list $net [dict get $tier track] [expr {$x - $x % 5}] [dict get $track_y $net $key]]
        } elseif {[set label [pin_label $placed $net]] ne ""} {
            lappend labels $label
        }
    }

    set height [expr {$bottom + ($slot_rows - 1) * $row_pitch + $leaf_h + $tall(lower)}]
    return [dict create units $placed shapes $shapes labels $labels ties $ties shielded $shielded \
        size [list $right $height] pitch [list $pitch_x $row_pitch]]
}

# Label on the leaf's own pin of the first unit that carries the net.
proc mocra::pin_label {units net} {
    variable leaves
    foreach unit $units {
        set leaf [dict get $unit leaf]
        set index [lsearch -exact [dict get $unit nets] $net]
        if {$index < 0} continue
        set port [lindex [dict get $leaves $leaf ports] $index]
        foreach pin [dict get $leaves $leaf pins] {
            lassign $pin name x y layer
            if {$name ne $port} continue
            set x [nm $x]
            if {[dict get $unit orient] eq "h"} {
                set x [expr {[nm [dict get $leaves $leaf width]] - $x}]
            }
            return [list $net $layer [expr {[dict get $unit x] + $x}] [expr {[dict get $unit y] + [nm $y]}]]
        }
    }
    return ""
}
