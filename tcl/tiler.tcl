# TILER
namespace eval mocra {
    variable views {mag mag gds gds spice spice place place}
}

# VIEWS
# Every view is written into a staging folder beside the outputs and moved in
# only when all three are written, so that a failed call leaves no view behind.
proc mocra::write_views {name plan ring ports request out} {
    variable views
    set made_out [expr {![file exists $out]}]
    set stage [file join $out .stage_$name]
    set code [catch {
        file delete -force $stage
        file mkdir $stage
        set labelled [write_layout $name $plan $ring $stage]
        write_netlist $name $plan $ports $stage
        write_place $name $request $stage
        foreach {kind ext} $views {
            set folder [file join $out $kind]
            if {[file exists $folder] && ![file isdirectory $folder]} {
                error "$folder is not a folder"
            }
        }
        foreach {kind ext} $views {
            file mkdir [file join $out $kind]
        }
        foreach {kind ext} $views {
            file rename -force [file join $stage $name.$ext] [file join $out $kind $name.$ext]
        }
    } message]
    catch {file delete -force $stage}
    if {$code} {
        if {$made_out} {
            catch {file delete $out}
        }
        error "mocra::tile: $name was not written: $message"
    }
    return $labelled
}

# PLACEMENT FILE
# What was asked of an array, for the layout reader to hold the GDS to: the
# leaf and its pins, the groups with their counts, and the group of every
# cell of the active grid, row 0 at the bottom.
proc mocra::write_place {name request folder} {
    variable leaves
    dict with request {
        set lines [list "# $name, written by mocra::tile with its layout" \
            "cell $name" "leaf $leaf" "kind [dict get $leaves $leaf kind]" "rows $rows" "cols $cols" \
            "order $order" "connect [expr {$connect eq "" ? "-" : $connect}]" \
            "ring $ring_type [expr {$ring_net eq "" ? "-" : $ring_net}]" \
            "shared [dict get $leaves $leaf shared]" "mirrored $mirrored"]
        lappend lines "dummies $dummies [expr {$dummy eq "" ? "-" : $dummy}]"
        dict for {group count} $groups {
            lappend lines "group $group $count"
        }
        foreach cell [lsort -unique [concat $leaf $dummy]] {
            foreach pin [dict get $leaves $cell pins] {
                lappend lines "pin $cell [join $pin]"
            }
        }
        foreach unit $placement {
            lappend lines "unit [dict get $unit row] [dict get $unit col] [dict get $unit group]"
        }
    }
    set handle [open [file join $folder $name.place] w]
    puts $handle [join $lines \n]
    close $handle
}

# RING TIES
# Every strap of the ring's net ends at the array's left edge. A metal2 bar
# over the ring's left side, with a via1 in the middle of every edge piece
# where the piece has no mcon, takes each of them through a stack of vias.
# Returns the shapes in the plan's coordinates.
proc mocra::ring_ties {plan ring} {
    variable overhang
    set ties [dict get $plan ties]
    if {[llength $ties] == 0} {
        return {}
    }
    lassign [dict get $ring offset] ox oy
    set x [expr {[dict get $ring band] / 2 - $ox}]
    set shapes {}
    set ends {}
    foreach piece [dict get $ring pieces] {
        lassign $piece cell piece_x piece_y orient
        if {$orient == 90 && $piece_x == 0} {
            set y [expr {$piece_y + 500 - $oy}]
            lappend shapes [square via1 $x $y 260]
            lappend ends $y
        }
    }
    lappend shapes [rect metal2 [expr {$x - 190}] [expr {[tcl::mathfunc::min {*}$ends] - 180}] \
        [expr {$x + 190}] [expr {[tcl::mathfunc::max {*}$ends] + 180}]]

    set stacks {metal2 {} metal3 {{via2 280}} metal4 {{via3 320} {metal3 340 720} {via2 280}}}
    foreach tie $ties {
        lassign $tie layer width y low
        set top [lindex [dict get $stacks $layer] 0 1]
        set reach [expr {($top eq "" ? 190 : $top / 2) + [nm [dict get $overhang $layer]]}]
        lappend shapes [rect $layer [expr {$x - $reach}] [expr {$y - $width / 2}] \
            [expr {$low + $width}] [expr {$y + $width / 2}]]
        foreach part [dict get $stacks $layer] {
            if {[llength $part] == 2} {
                lappend shapes [square {*}[lrange $part 0 0] $x $y [lindex $part 1]]
            } else {
                lassign $part pad pad_w pad_h
                lappend shapes [rect $pad [expr {$x - $pad_w / 2}] [expr {$y - $pad_h / 2}] \
                    [expr {$x + $pad_w / 2}] [expr {$y + $pad_h / 2}]]
            }
        }
    }
    return $shapes
}

# ARGUMENTS
proc mocra::reserved_names {} {
    variable leaves
    variable ring_pieces
    variable root
    set names [dict keys $leaves]
    dict for {type spec} $ring_pieces {
        lappend names [dict get $spec corner] [dict get $spec edge]
    }
    foreach path [glob -nocomplain -directory [file join $root cells] *.mag] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort -unique $names]
}

proc mocra::check_name {name {who mocra::tile}} {
    variable name_most
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$who: -name '$name' is not a plain cell name, which is a letter followed by letters, digits or _"
    }
    if {[string length $name] > $name_most} {
        error "$who: -name is [string length $name] characters long, more than the $name_most that a cell name may have"
    }
    if {$name in [reserved_names]} {
        error "$who: -name $name is a leaf or ring piece of mocra and cannot name an array"
    }
}

# A tiled array and a bank write the same view names, so neither may take a
# name whose placement file in the folder the other wrote.
proc mocra::claim_name {name out writer} {
    set path [file join $out place $name.place]
    if {![file exists $path]} {
        return
    }
    set handle [open $path]
    set first [gets $handle]
    close $handle
    if {[regexp {written by (mocra::\w+)} $first - owner] && $owner ne $writer} {
        error "$writer: $out already holds $name from $owner, and a tiled array and a bank may not share a name"
    }
}

proc mocra::check_out {out who} {
    if {[string trim $out] eq ""} {
        error "$who: -out is empty; name the folder that receives the views"
    }
}

proc mocra::tile_options {words defaults} {
    variable leaves
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        error "mocra::tile: no leaf given, the first argument must be one of [lsort [dict keys $leaves]]"
    }
    set words [lassign $words leaf]
    set options $defaults
    set given {}
    while {[llength $words] > 0} {
        set words [lassign $words key]
        if {![dict exists $options $key]} {
            error "mocra::tile: unknown option $key, known options are [lsort [dict keys $defaults]]"
        }
        if {[llength $words] == 0 || [dict exists $options [lindex $words 0]]} {
            error "mocra::tile: option $key has no value"
        }
        set words [lassign $words value]
        if {$key in $given} {
            error "mocra::tile: option $key is given twice"
        }
        lappend given $key
        dict set options $key $value
    }
    return [list $leaf $options]
}

# Checks every argument before anything is drawn. Returns the options with
# the defaults filled in and the groups as {NAME COUNT ...}.
proc mocra::tile_arguments {args} {
    variable leaves
    variable sizes
    variable ring_pieces
    lassign [tile_options $args [dict create -rows 1 -cols 1 -groups "" -order "" -connect "" \
        -dummies 0 -shield "" -name "" -ring "" -out build]] leaf options
    if {![dict exists $leaves $leaf]} {
        error "mocra::tile: unknown leaf '$leaf', known leaves are [lsort [dict keys $leaves]]"
    }

    # Tcl also reads 0x1, 01 and +1 as integers, and they would reach the file names.
    lassign $sizes least most
    foreach key {-rows -cols} {
        set value [dict get $options $key]
        if {![regexp {^[1-9][0-9]*$} $value] || $value < $least || $value > $most} {
            error "mocra::tile: $key must be an integer from $least to $most, not '$value'"
        }
    }
    set total [expr {[dict get $options -rows] * [dict get $options -cols]}]

    if {[catch {llength [dict get $options -groups]}]} {
        error "mocra::tile: -groups '[dict get $options -groups]' is not a list"
    }
    set groups [parse_groups [dict get $options -groups] $total]
    set most_groups [dict get $leaves $leaf groups]
    if {[dict size $groups] > $most_groups} {
        error "mocra::tile: -groups: leaf $leaf takes at most $most_groups group[expr {$most_groups > 1 ? "s" : ""}], not [dict size $groups]"
    }

    set order [dict get $options -order]
    if {$order eq ""} {
        set order [expr {[dict size $groups] > 1 ? "centroid" : "row"}]
    }
    if {$order ni {centroid interleave row}} {
        error "mocra::tile: unknown order '$order', known orders are centroid interleave row"
    }

    set connect [dict get $options -connect]
    if {[dict get $leaves $leaf kind] eq "res"} {
        if {$connect eq ""} {
            set connect series
        }
        if {$connect ni {series parallel}} {
            error "mocra::tile: -connect must be series or parallel, not '$connect'"
        }
    } elseif {$connect ne ""} {
        error "mocra::tile: -connect applies to res_unit only, not to $leaf"
    }

    set ring_type [dict get $options -ring]
    set own_ring [dict get $leaves $leaf ring]
    if {$ring_type eq ""} {
        set ring_type $own_ring
    }
    if {$ring_type ne "none" && ![dict exists $ring_pieces $ring_type]} {
        error "mocra::tile: unknown ring type '$ring_type', known types are none [lsort [dict keys $ring_pieces]]"
    }
    if {$ring_type ne "none" && $ring_type ne $own_ring} {
        error "mocra::tile: -ring $ring_type does not suit leaf $leaf, which needs a $own_ring ring"
    }

    set rings [dict get $options -dummies]
    if {![regexp {^[0-9]$} $rings] || $rings > 3} {
        error "mocra::tile: -dummies must be an integer from 0 to 3, not '$rings'"
    }
    if {[catch {llength [dict get $options -shield]}]} {
        error "mocra::tile: -shield '[dict get $options -shield]' is not a list"
    }
    if {$ring_type eq "none" && ($rings > 0 || [llength [dict get $options -shield]] > 0)} {
        error "mocra::tile: -dummies and -shield need a ring, whose net they are tied to"
    }

    check_out [dict get $options -out] mocra::tile
    set name [dict get $options -name]
    if {$name ne ""} {
        check_name $name
    } else {
        set name [regsub {_(unit|finger)$} $leaf ""]_r[dict get $options -rows]c[dict get $options -cols]
        if {$rings > 0} {
            append name d$rings
        }
    }
    dict set options -order $order
    dict set options -connect $connect
    dict set options -ring $ring_type
    dict set options -name $name
    return [list $leaf $options $groups]
}

# Builds one array of LEAF and writes its layout and netlist. Returns the
# placement with every unit's nets and lower-left corner in nm, the ring, the
# ports, each group's centroid residual and its least in um, and the size.
proc mocra::tile {args} {
    variable leaves
    variable ring_pieces
    lassign [tile_arguments {*}$args] leaf options groups
    kit_check

    set rows [dict get $options -rows]
    set cols [dict get $options -cols]
    set name [dict get $options -name]
    set order [dict get $options -order]
    set cells [order_cells $order $groups $rows $cols]
    if {$order eq "centroid"} {
        set misses [centroid_misses $cells $rows $cols]
        if {[llength $misses] > 0} {
            error "mocra::tile: bug: the centroid placement of $name misses the least residual of its counts: $misses"
        }
    }

    set placement {}
    foreach group $cells index [lsearch -all $cells *] {
        lappend placement [dict create leaf $leaf row [expr {$index / $cols}] col [expr {$index % $cols}] \
            group $group orient 0]
    }
    set ring_type [dict get $options -ring]
    set ring_net [expr {$ring_type eq "none" ? "" : [dict get $ring_pieces $ring_type net]}]
    set connected [connect $leaf $placement $groups [dict get $options -connect] $ring_net $rows $cols \
        [dict get $options -dummies] [dict get $options -shield]]
    set plan [strap_plan $leaf $connected $rows $cols]
    set ring [ring $ring_type {*}[dict get $plan size]]
    dict lappend plan shapes {*}[ring_ties $plan $ring]

    lassign [dict get $plan pitch] pitch_x pitch_y
    set residual [dict create]
    dict for {group offset} [residual $cells $rows $cols] {
        dict set residual $group [list [um [expr {[lindex $offset 0] * $pitch_x}]] [um [expr {[lindex $offset 1] * $pitch_y}]]]
    }
    set least [dict create]
    dict for {group offset} [least_residual $groups $rows $cols] {
        dict set least $group [list [um [expr {[lindex $offset 0] * $pitch_x}]] [um [expr {[lindex $offset 1] * $pitch_y}]]]
    }

    set ports [dict get $connected ports]
    set out [dict get $options -out]
    claim_name $name $out mocra::tile
    set mirrored [lsort -unique [lmap unit [dict get $connected units] {
        if {[dict get $unit orient] ne "h"} continue
        dict get $unit group
    }]]
    set request [dict create leaf $leaf rows $rows cols $cols order $order groups $groups \
        connect [dict get $options -connect] ring_type $ring_type ring_net $ring_net \
        mirrored [expr {$mirrored eq "" ? "-" : $mirrored}] placement $placement \
        dummies [dict get $options -dummies] dummy [dict get $connected dummy]]
    set labelled [write_views $name $plan $ring $ports $request $out]
    return [dict create name $name placement [dict get $plan units] ring $ring ports $ports \
        labelled $labelled size [dict get $ring size] netlist [file join $out spice $name.spice] \
        place [file join $out place $name.place] \
        pitch [dict get $plan pitch] order $order groups $groups residual $residual least $least \
        shielded [dict get $plan shielded]]
}
