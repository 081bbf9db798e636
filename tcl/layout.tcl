# LAYOUT WRITER
proc mocra::place_cell {cell x y orient} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    if {$orient eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

proc mocra::paint_rect {layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

proc mocra::label_pin {net layer x y} {
    set half 100
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $net c $layer
    port make
}

# Places the plan's units, the ring and the straps, labels one pin a port,
# and saves NAME.mag and NAME.gds into the folder.
proc mocra::write_layout {name plan ring folder} {
    variable root
    addpath [file join $root cells]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    drc off
    lassign [dict get $ring offset] ox oy

    # Magic drops the urpm layer of res_unit from the second GDS written in one
    # session unless the leaf is read afresh, so every leaf in memory is.
    set used [lsort -unique [concat [lmap unit [dict get $plan units] {dict get $unit leaf}] \
        [lmap piece [dict get $ring pieces] {lindex $piece 0}]]]
    foreach cell $used {
        if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
            flush $cell
        }
    }

    foreach unit [dict get $plan units] {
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
        paint_rect [dict get $ring well] 0 0 $width $height
    }

    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        paint_rect $layer [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
    }

    set labelled {}
    foreach label [dict get $plan labels] {
        lassign $label net layer x y
        label_pin $net $layer [expr {$ox + $x}] [expr {$oy + $y}]
        lappend labelled $net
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
