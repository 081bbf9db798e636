package provide mocra 0.1

namespace eval mocra {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit sky130A
    variable sizes {1 8}
    variable views {mag mag gds gds spice spice}
}

source [file join [file dirname [info script]] leaves.tcl]

# KIT
proc mocra::kit_check {{name ""}} {
    global env
    variable kit
    if {$name eq ""} {
        set name $kit
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "mocra: PDK_ROOT is not set, so kit '$name' cannot be found"
    }
    set dir [file join $env(PDK_ROOT) $name]
    if {![file isdirectory [file join $dir libs.tech magic]]} {
        error "mocra: kit '$name' is not installed under $env(PDK_ROOT)"
    }
    if {$name ne $kit} {
        error "mocra: kit '$name' is installed but mocra's leaves are drawn for $kit only"
    }
    if {[info commands ::magic::tech] ne "" && [magic::tech name] ne $kit} {
        error "mocra: Magic runs technology '[magic::tech name]', start it with the $kit rcfile"
    }
    return $dir
}

# GRID
# Geometry is kept in integer nm so that every edge lands on the 5 nm grid.
proc mocra::nm {um} {
    set value [expr {round($um * 1000.0)}]
    if {$value % 5 != 0} {
        error "mocra: $um um is off the 0.005 um grid"
    }
    return $value
}

proc mocra::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# PLACEMENT LIST
# One entry per unit: leaf, row, column, lower-left corner in nm, orientation and group.
proc mocra::placement {leaf rows cols} {
    variable leaves
    set width [nm [dict get $leaves $leaf width]]
    set height [nm [dict get $leaves $leaf height]]
    set list {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            lappend list [dict create leaf $leaf row $row col $col \
                x [expr {$col * $width}] y [expr {$row * $height}] \
                orient 0 group A]
        }
    }
    return $list
}

proc mocra::array_size {placement} {
    variable leaves
    set right 0
    set top 0
    foreach unit $placement {
        set leaf [dict get $unit leaf]
        set x1 [expr {[dict get $unit x] + [nm [dict get $leaves $leaf width]]}]
        set y1 [expr {[dict get $unit y] + [nm [dict get $leaves $leaf height]]}]
        if {$x1 > $right} {set right $x1}
        if {$y1 > $top} {set top $y1}
    }
    return [list $right $top]
}

# RING
# The inner edge is rounded up to whole edge pieces and the array is centred in it.
# Returns the array's offset, the cell's size and the ring's piece list.
proc mocra::ring {type width height} {
    variable ring_pieces
    variable ring_clearance
    if {$type eq "none"} {
        return [dict create offset {0 0} size [list $width $height] pieces {} net "" well ""]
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

# PORTS AND NETS
# Net of each leaf port in the array. The substrate port goes to the ring's net.
# With no ring the body still takes the net its own ring would give it, so a
# pfet's well never lands on VSS.
proc mocra::unit_nets {leaf ring_net} {
    variable leaves
    variable ring_pieces
    set nets {}
    foreach port [dict get $leaves $leaf ports] {
        if {$port eq "SUB"} {
            if {$ring_net eq ""} {
                set own [dict get $leaves $leaf ring]
                lappend nets [dict get $ring_pieces $own net]
            } else {
                lappend nets $ring_net
            }
        } else {
            lappend nets $port
        }
    }
    return $nets
}

proc mocra::array_ports {leaf ring_net} {
    set ports {}
    foreach net [unit_nets $leaf $ring_net] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    if {$ring_net ne "" && $ring_net ni $ports} {
        lappend ports $ring_net
    }
    return $ports
}

# LAYOUT WRITER
proc mocra::place_cell {cell x y orient} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

proc mocra::label_pin {net layer x y} {
    set half 100
    box values [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um \
        [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
    paint $layer
    label $net c $layer
    port make
}

proc mocra::write_layout {name placement ring folder} {
    variable leaves
    variable root
    addpath [file join $root cells]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    drc off
    lassign [dict get $ring offset] ox oy

    foreach unit $placement {
        place_cell [dict get $unit leaf] [expr {$ox + [dict get $unit x]}] \
            [expr {$oy + [dict get $unit y]}] [dict get $unit orient]
    }
    foreach piece [dict get $ring pieces] {
        lassign $piece cell x y orient
        place_cell $cell $x $y $orient
    }

    # The well is painted over the whole ring so that the ring's taps and the
    # leaves' own wells form one well.
    if {[dict get $ring well] ne ""} {
        lassign [dict get $ring size] width height
        box values 0um 0um [um $width]um [um $height]um
        paint [dict get $ring well]
    }

    set labelled {}
    foreach unit $placement {
        set leaf [dict get $unit leaf]
        foreach pin [dict get $leaves $leaf pins] {
            lassign $pin net px py layer
            if {$net in $labelled} continue
            label_pin $net $layer [expr {$ox + [dict get $unit x] + [nm $px]}] \
                [expr {$oy + [dict get $unit y] + [nm $py]}]
            lappend labelled $net
        }
    }
    if {[dict get $ring net] ne ""} {
        set half [expr {[dict get $ring band] / 2}]
        label_pin [dict get $ring net] metal1 $half $half
    }

    set here [pwd]
    cd $folder
    set code [catch {save $name} message]
    cd $here
    if {$code} {
        error $message
    }
    gds write [file join $folder $name.gds]
    return $labelled
}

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

proc mocra::write_netlist {name placement ring_net folder} {
    set leaves_used {}
    foreach unit $placement {
        set leaf [dict get $unit leaf]
        if {$leaf ni $leaves_used} {
            lappend leaves_used $leaf
        }
    }
    set leaf [lindex $leaves_used 0]
    set lines [list "* $name, written by mocra::tile from its placement list" ""]
    foreach used $leaves_used {
        lappend lines [leaf_subckt $used] ""
    }
    lappend lines ".subckt $name [join [array_ports $leaf $ring_net]]"
    set index 0
    foreach unit $placement {
        set unit_leaf [dict get $unit leaf]
        lappend lines "X$index [join [unit_nets $unit_leaf $ring_net]] $unit_leaf"
        incr index
    }
    lappend lines ".ends $name" ""

    set path [file join $folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# VIEWS
# Every view is written into a staging folder beside the outputs and moved in
# only when all three are written, so that a failed call leaves no view behind.
proc mocra::write_views {name placement ring out} {
    variable views
    set made_out [expr {![file exists $out]}]
    set stage [file join $out .stage_$name]
    set code [catch {
        file delete -force $stage
        file mkdir $stage
        set labelled [write_layout $name $placement $ring $stage]
        write_netlist $name $placement [dict get $ring net] $stage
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

proc mocra::check_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "mocra::tile: -name '$name' is not a plain cell name, which is a letter followed by letters, digits or _"
    }
    if {$name in [reserved_names]} {
        error "mocra::tile: -name $name is a leaf or ring piece of mocra and cannot name an array"
    }
}

proc mocra::tile_options {words defaults} {
    variable leaves
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        error "mocra::tile: no leaf given, the first argument must be one of [lsort [dict keys $leaves]]"
    }
    set words [lassign $words leaf]
    set options $defaults
    while {[llength $words] > 0} {
        set words [lassign $words key]
        if {![dict exists $options $key]} {
            error "mocra::tile: unknown option $key, known options are [lsort [dict keys $defaults]]"
        }
        if {[llength $words] == 0 || [dict exists $options [lindex $words 0]]} {
            error "mocra::tile: option $key has no value"
        }
        set words [lassign $words value]
        dict set options $key $value
    }
    return [list $leaf $options]
}

# TILER
proc mocra::tile {args} {
    variable leaves
    variable sizes
    variable ring_pieces
    lassign [tile_options $args [dict create -rows 1 -cols 1 -name "" -ring "" -out build]] leaf options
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
        if {$value != 1} {
            error "mocra::tile: $key $value is not drawn yet, only 1x1 arrays are"
        }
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
    if {[dict get $options -name] ne ""} {
        check_name [dict get $options -name]
    }
    kit_check

    set rows [dict get $options -rows]
    set cols [dict get $options -cols]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [regsub {_(unit|finger)$} $leaf ""]_r${rows}c${cols}
    }
    set placement [placement $leaf $rows $cols]
    lassign [array_size $placement] width height
    set ring [ring $ring_type $width $height]
    set out [dict get $options -out]
    set labelled [write_views $name $placement $ring $out]
    set netlist [file join $out spice $name.spice]
    return [dict create name $name placement $placement ring $ring \
        ports [array_ports $leaf [dict get $ring net]] labelled $labelled \
        size [dict get $ring size] netlist $netlist]
}
