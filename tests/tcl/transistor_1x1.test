package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]

# PLACEMENT
set transistor_leaves {
    npair_unit npair_r1c1 ptap VSS
    ppair_unit ppair_r1c1 ntap NW
    nmirror_finger nmirror_r1c1 ptap VSS
    pmirror_finger pmirror_r1c1 ntap NW
    ppair_long ppair_long_r1c1 ntap NW
    nmirror_long nmirror_long_r1c1 ptap VSS
    pmirror_long pmirror_long_r1c1 ntap NW
    ndummy ndummy_r1c1 ptap VSS
    pdummy pdummy_r1c1 ntap NW
}

foreach {leaf name ring_type body} $transistor_leaves {
    set result [mocra::tile $leaf -out $::mocra_out]
    set results($name) $result

    test $name-name "the array is named after its leaf" -body {
        dict get $result name
    } -result $name

    test $name-placement "one unit at the array origin" -body {
        set unit [lindex [dict get $result placement] 0]
        list [llength [dict get $result placement]] [dict get $unit leaf] [dict get $unit row] \
            [dict get $unit col] [dict get $unit x] [dict get $unit y]
    } -result [list 1 $leaf 0 0 0 0]

    test $name-grid "cell size, unit offset and leaf pitch on the 0.005 um grid" -body {
        set sizes [concat [dict get $result size] [dict get $result ring offset]]
        set bad {}
        foreach value $sizes {
            if {![on_grid $value]} {lappend bad $value}
        }
        foreach key {width height} {
            if {[catch {mocra::nm [dict get $mocra::leaves $leaf $key]}]} {lappend bad $key}
        }
        set bad
    } -result {}

    test $name-ring "the leaf's own ring encloses the unit with the set clearance" -body {
        lassign [dict get $result ring offset] ox oy
        lassign [dict get $result size] width height
        set band [dict get $result ring band]
        set leafw [mocra::nm [dict get $mocra::leaves $leaf width]]
        set leafh [mocra::nm [dict get $mocra::leaves $leaf height]]
        set gap [mocra::nm $mocra::ring_clearance]
        list [dict get $result ring net] \
            [expr {$ox - $band >= $gap && $oy - $band >= $gap
                   && $width - $band - ($ox + $leafw) >= $gap
                   && $height - $band - ($oy + $leafh) >= $gap}]
    } -result [list $body 1]

    test $name-body "the body terminal of every unit lands on the ring's net in the emitted netlist" -body {
        body_nets [dict get $result netlist] $name $leaf
    } -result $body

    test $name-ports "every port of the netlist is labelled on metal in the top cell" -body {
        set labels [mag_labels [file join $::mocra_out mag $name.mag]]
        set missing {}
        foreach port [subckt_ports [dict get $result netlist] $name] {
            set found 0
            foreach entry $labels {
                lassign $entry label layer
                if {$label eq $port && [string match metal* $layer]} {set found 1}
            }
            if {!$found} {lappend missing $port}
        }
        set missing
    } -result {}

    test $name-gds "GDS written" -body {
        expr {[file size [file join $::mocra_out gds $name.gds]] > 0}
    } -result 1
}

# WELL
foreach name {ppair_r1c1 pmirror_r1c1 ppair_long_r1c1 pmirror_long_r1c1 pdummy_r1c1} {
    test $name-well "the top cell's n-well covers the ring and its interior" -body {
        lassign [dict get $results($name) size] width height
        set covered 0
        foreach rect [mag_rects [file join $::mocra_out mag $name.mag] nwell] {
            lassign $rect x0 y0 x1 y1
            # the .mag is written in Magic's internal units of 5 nm
            if {$x0 <= 0 && $y0 <= 0 && $x1 * 5 >= $width && $y1 * 5 >= $height} {
                set covered 1
            }
        }
        set covered
    } -result 1
}

foreach name {npair_r1c1 nmirror_r1c1 nmirror_long_r1c1 ndummy_r1c1} {
    test $name-no-well "no n-well is painted around an nfet array" -body {
        mag_rects [file join $::mocra_out mag $name.mag] nwell
    } -result {}
}

# DEVICE SIZES
# W and L of each device in um, in the order of the leaf's netlist
set device_sizes {
    npair_unit {2 0.5 2 0.5}
    ppair_unit {2 0.5 2 0.5}
    nmirror_finger {2 1}
    pmirror_finger {2 1}
    ppair_long {2 2 2 2}
    nmirror_long {2 4}
    pmirror_long {2 4}
    ndummy {2 0.5}
    pdummy {2 0.5}
}

proc device_sizes {path leaf} {
    set sizes {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $leaf}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            foreach key {w l} {
                foreach word $words {
                    if {[regexp -nocase "^$key=(.*)\$" $word - value]} {lappend sizes $value}
                }
            }
        }
    }
    return $sizes
}

foreach {leaf name - -} $transistor_leaves {
    test $name-sizes "the emitted netlist gives every device of $leaf its drawn W and L" -body {
        device_sizes [dict get $results($name) netlist] $leaf
    } -result [dict get $device_sizes $leaf]
}

# STUBS
# A stub starts with a via on its pin, so every stub with a via must sit on
# the pin of the leaf table and on metal1 or its contact in the drawing.
test stub-on-pin "every via stub of a transistor leaf starts on its pin's metal1" -body {
    set wrong {}
    foreach {leaf - - -} $transistor_leaves {
        set drawn [concat [mag_rects [file join $::mocra_root cells $leaf.mag] metal1] \
            [mag_rects [file join $::mocra_root cells $leaf.mag] viali]]
        foreach pin [dict get $mocra::leaves $leaf pins] {
            lassign $pin port x y
            set stub [dict get $mocra::stubs $leaf $port]
            if {![dict exists $stub via]} continue
            if {[dict get $stub x] != $x || [dict get $stub y] != $y} {
                lappend wrong $leaf/$port
                continue
            }
            set x [expr {[mocra::nm $x] / 5.0}]
            set y [expr {[mocra::nm $y] / 5.0}]
            set found 0
            foreach rect $drawn {
                lassign $rect x0 y0 x1 y1
                if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {set found 1}
            }
            if {!$found} {lappend wrong $leaf/$port}
        }
    }
    set wrong
} -result {}

test rail-across "the source rail of every mirror leaf runs across its whole width" -body {
    set wrong {}
    foreach leaf {nmirror_finger pmirror_finger nmirror_long pmirror_long} {
        set rail [dict get $mocra::stubs $leaf S]
        set width [expr {[mocra::nm [dict get $mocra::leaves $leaf width]] / 5}]
        set band [list 0 [expr {[mocra::nm [dict get $rail y0]] / 5}] $width [expr {[mocra::nm [dict get $rail y1]] / 5}]]
        if {$band ni [mag_rects [file join $::mocra_root cells $leaf.mag] metal1]} {
            lappend wrong $leaf
        }
    }
    set wrong
} -result {}

# PITCH
test leaf-heights "all n leaves share one height and all p leaves another" -body {
    set heights {}
    foreach {leaf - ring_type -} $transistor_leaves {
        dict lappend heights $ring_type [dict get $mocra::leaves $leaf height]
    }
    list [llength [lsort -unique [dict get $heights ptap]]] \
        [llength [lsort -unique [dict get $heights ntap]]]
} -result {1 1}

test leaf-bbox "each leaf's FIXED_BBOX equals its pitch in the leaf table" -body {
    set bad {}
    foreach {leaf - - -} $transistor_leaves {
        set width [mocra::nm [dict get $mocra::leaves $leaf width]]
        set height [mocra::nm [dict get $mocra::leaves $leaf height]]
        if {[fixed_bbox $leaf] ne [list 0 0 [expr {$width / 5}] [expr {$height / 5}]]} {
            lappend bad $leaf
        }
    }
    set bad
} -result {}

test ring-pieces "the ntap pieces have the sizes of the ptap pieces" -body {
    list [expr {[fixed_bbox ntap_corner] eq [fixed_bbox ptap_corner]}] \
        [expr {[fixed_bbox ntap_edge] eq [fixed_bbox ptap_edge]}]
} -result {1 1}

# RING ERRORS
foreach {leaf - ring_type -} $transistor_leaves {
    set wrong [expr {$ring_type eq "ptap" ? "ntap" : "ptap"}]
    test $leaf-wrong-ring "a $wrong ring is refused for $leaf, naming both types" -body {
        mocra::tile $leaf -ring $wrong -out $::mocra_out
    } -returnCodes error \
        -result "mocra::tile: -ring $wrong does not suit leaf $leaf, which needs a $ring_type ring"
}

# BODY WITH NO RING
test body-no-ring-pfet "a pfet leaf with no ring keeps its body on the well net" -body {
    lindex [mocra::unit_nets ppair_unit ""] end
} -result NW

test body-no-ring-nfet "an nfet leaf with no ring keeps its body on VSS" -body {
    lindex [mocra::unit_nets npair_unit ""] end
} -result VSS


cleanupTests
