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
            xgap 0.6 ygap 0.6 near 0.3 far 0.9 trunk_margin 1.0 min_track 1.0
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
        ndummy {
            TIE {x 0.73 y 3.005 dir up tier 0 via via1 via_size 0.26}
        }
    }
    foreach {copy from} {ppair_unit npair_unit pmirror_finger nmirror_finger pdummy ndummy} {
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
proc mocra::connect {leaf placement groups connect ring_net rows cols} {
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
    return [dict create units $units ports $external]
}

# PINS
# Every routed pin of every unit as {net port x row boundary half tier}, x in
# nm from the array's left edge, and every rail as {net {port rows}}. Each
# unit carries its x already.
proc mocra::route_pins {leaf units} {
    variable leaves
    variable stubs
    set leaf_w [nm [dict get $leaves $leaf width]]
    set pins {}
    set rails [dict create]
    foreach unit $units {
        set row [dict get $unit row]
        foreach port [dict get $leaves $leaf ports] net [dict get $unit nets] {
            if {![dict exists $stubs $leaf $port]} continue
            set stub [dict get $stubs $leaf $port]
            if {[dict exists $stub rail]} {
                set rows [lsort -unique -integer [concat [lookup $rails $net rows] $row]]
                dict set rails $net [dict create port $port rows $rows]
                continue
            }
            set x [nm [dict get $stub x]]
            if {[dict get $unit orient] eq "h"} {
                set x [expr {$leaf_w - $x}]
            }
            set x [expr {[dict get $unit x] + $x}]
            if {[dict get $stub dir] eq "up"} {
                lappend pins [list $net $port $x $row [expr {$row + 1}] lower [dict get $stub tier]]
            } else {
                lappend pins [list $net $port $x $row $row upper [dict get $stub tier]]
            }
        }
    }
    return [list $pins $rails]
}

# GEOMETRY
# Returns {units PLACEMENT shapes {{LAYER X0 Y0 X1 Y1} ...} labels
# {{NET LAYER X Y} ...} size {W H} pitch {X Y}}, all in nm, with every unit's
# lower-left corner in the placement.
proc mocra::strap_plan {leaf connected rows cols} {
    variable leaves
    variable route_kinds
    variable stubs
    variable overhang
    set route [dict get $route_kinds [dict get $leaves $leaf kind]]
    set tiers [dict get $route tiers]
    set leaf_w [nm [dict get $leaves $leaf width]]
    set leaf_h [nm [dict get $leaves $leaf height]]
    set gap [nm [dict get $route xgap]]
    set pitch_x [expr {$leaf_w + $gap}]
    set array_w [expr {$cols * $pitch_x - $gap}]
    set units {}
    foreach unit [dict get $connected units] {
        dict set unit x [expr {[dict get $unit col] * $pitch_x}]
        lappend units $unit
    }
    lassign [route_pins $leaf $units] pins rails

    # NETS TO STRAP
    # A net is strapped when it has more than one pin, or rails in more than
    # one row, and trunked when its straps lie in more than one half-channel.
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
        if {[dict size [lookup $halves $net]] > 1 || $rail_rows > 1 || ($rail_rows > 0 && $count > 0)} {
            lappend trunked $net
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
            if {[llength $levels] > 0} {
                lappend intervals [list $net [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
                dict set trunk_tier $net $tier_index
            }
        }
        if {[llength $intervals] == 0} continue
        set width [nm [dict get $tier trunk_width]]
        set step [step $tier trunk]
        set columns [left_edge $intervals]
        dict for {net column} $columns {
            dict set trunk_x $net [expr {$zone + $column * $step + $width / 2}]
        }
        set right [expr {$zone + [tcl::mathfunc::max {*}[dict values $columns]] * $step + $width}]
        set zone [expr {$right + $step - $width}]
    }

    # TRACKS
    # Each half-channel tier, keyed {BOUNDARY HALF TIER}, packs its nets over
    # their x spans, trunk included, each span at least min_track long.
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
        set intervals {}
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
            dict set spans $key $net [list $low $high]
            lappend intervals [list $net $low [expr {$high + [step $tier track] - [nm [dict get $tier track_width]]}]]
        }
        set columns [left_edge $intervals]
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
        for {set boundary 0} {$boundary <= $rows} {incr boundary} {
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
    if {$rows > 1 && [dict exists $route ygap]} {
        set tall(upper) [expr {max($tall(upper), [nm [dict get $route ygap]] - $tall(lower))}]
    }
    set bottom $tall(upper)
    set row_pitch [expr {$leaf_h + $tall(lower) + $tall(upper)}]
    set track_y [dict create]
    dict for {key nets} $spans {
        lassign $key boundary half tier_index
        set tier [lindex $tiers $tier_index]
        dict for {net span} $nets {
            set offset [expr {[dict get $tier_start $key] + [dict get $track_index $key $net] * [step $tier track] \
                + [nm [dict get $tier track_width]] / 2}]
            if {$half eq "lower"} {
                set y [expr {$bottom + ($boundary - 1) * $row_pitch + $leaf_h + $offset}]
            } else {
                set y [expr {$bottom + $boundary * $row_pitch - $offset}]
            }
            dict set track_y $net $key $y
        }
    }

    # SHAPES
    set shapes {}
    foreach pin $pins {
        lassign $pin net port x row boundary half tier_index
        if {$net ni $strapped} continue
        set tier [lindex $tiers $tier_index]
        set stub [dict get $stubs $leaf $port]
        set start [expr {$bottom + $row * $row_pitch + [nm [dict get $stub y]]}]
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
    dict for {key nets} $spans {
        set tier [lindex $tiers [lindex $key 2]]
        set half [expr {[nm [dict get $tier track_width]] / 2}]
        dict for {net span} $nets {
            set y [dict get $track_y $net $key]
            lappend shapes [rect [dict get $tier track] [lindex $span 0] [expr {$y - $half}] [lindex $span 1] [expr {$y + $half}]]
        }
    }

    # A trunk has a via at each of its net's tracks and rails.
    dict for {net x} $trunk_x {
        set tier [lindex $tiers [dict get $trunk_tier $net]]
        set via [nm [dict get $tier via_size]]
        set ends {}
        foreach {key y} [lookup $track_y $net] {
            lappend shapes [square [dict get $tier via] $x $y $via]
            lappend ends $y
        }
        if {[dict exists $rails $net]} {
            set rail [dict get $stubs $leaf [dict get $rails $net port]]
            set size [nm [dict get $route rail_via_size]]
            foreach row [dict get $rails $net rows] {
                set y0 [expr {$bottom + $row * $row_pitch + [nm [dict get $rail y0]]}]
                set y1 [expr {$bottom + $row * $row_pitch + [nm [dict get $rail y1]]}]
                set y [expr {($y0 + $y1) / 2}]
                set layer [dict get $rail rail]
                lappend shapes [rect $layer $array_w $y0 [expr {$x + $size / 2 + [nm [dict get $overhang $layer]]}] $y1]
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
    set via_x [dict create]
    foreach pin $pins {
        lassign $pin net - x - boundary half tier
        dict lappend via_x [list $net $boundary $half $tier] $x
    }
    set labels {}
    set placed {}
    foreach unit $units {
        dict set unit y [expr {$bottom + [dict get $unit row] * $row_pitch}]
        lappend placed $unit
    }
    foreach net [dict get $connected ports] {
        if {[dict exists $trunk_x $net]} {
            set tier [lindex $tiers [dict get $trunk_tier $net]]
            set ys [dict values [lookup $track_y $net]]
            if {[dict exists $rails $net]} {
                set rail [dict get $stubs $leaf [dict get $rails $net port]]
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
        } elseif {[set label [pin_label $leaf $placed $net]] ne ""} {
            lappend labels $label
        }
    }

    set height [expr {$bottom + ($rows - 1) * $row_pitch + $leaf_h + $tall(lower)}]
    return [dict create units $placed shapes $shapes labels $labels size [list $right $height] \
        pitch [list $pitch_x $row_pitch]]
}

# Label on the leaf's own pin of the first unit that carries the net.
proc mocra::pin_label {leaf units net} {
    variable leaves
    set leaf_w [nm [dict get $leaves $leaf width]]
    foreach unit $units {
        set index [lsearch -exact [dict get $unit nets] $net]
        if {$index < 0} continue
        set port [lindex [dict get $leaves $leaf ports] $index]
        foreach pin [dict get $leaves $leaf pins] {
            lassign $pin name x y layer
            if {$name ne $port} continue
            set x [nm $x]
            if {[dict get $unit orient] eq "h"} {
                set x [expr {$leaf_w - $x}]
            }
            return [list $net $layer [expr {[dict get $unit x] + $x}] [expr {[dict get $unit y] + [nm $y]}]]
        }
    }
    return ""
}
