package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]

# Every rect of a leaf as {layer x0 y0 x1 y1} in nm, sorted.
proc leaf_shapes {cell} {
    set path [file join $::mocra_root cells $cell.mag]
    set shapes {}
    foreach layer {xpolycontact xpolyres viali metal1} {
        foreach rect [mag_rects $path $layer] {
            lappend shapes [list $layer {*}[lmap value $rect {expr {$value * 5}}]]
        }
    }
    lsort $shapes
}

proc drawn_shapes {w body} {
    lsort [mocra::device_shapes $w $body]
}

# LEAF
test res_unit_wide-shapes "the wide leaf is the device cell of 0.69 um by 2.96 um, rect for rect" -body {
    expr {[leaf_shapes res_unit_wide] eq [drawn_shapes 690 2960]}
} -result 1

test res_unit-shapes "res_unit is the device cell of 0.35 um by 8.34 um, rect for rect" -body {
    expr {[leaf_shapes res_unit] eq [drawn_shapes 350 8340]}
} -result 1

test res_unit_wide-box "the pitch box is the device cell's size and the leaf table's" -body {
    lassign [mocra::device_size 690 2960] width height
    list [fixed_bbox res_unit_wide] [expr {$width / 5}] [expr {$height / 5}] \
        [mocra::nm [dict get $mocra::leaves res_unit_wide width]] \
        [mocra::nm [dict get $mocra::leaves res_unit_wide height]]
} -result {{0 0 268 1624} 268 1624 1340 8120}

test res_unit_wide-pins "the pins sit at the centres of the heads' metal1" -body {
    set heads [lmap shape [drawn_shapes 690 2960] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer ne "xpolycontact"} continue
        list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
    }]
    set pins [lmap pin [dict get $mocra::leaves res_unit_wide pins] {
        lassign $pin name x y layer
        list $name [mocra::nm $x] [mocra::nm $y] $layer
    }]
    list [lsort -index 1 -integer $heads] $pins
} -result {{{670 1500} {670 6620}} {{A 670 1500 metal1} {B 670 6620 metal1}}}

test res_unit_wide-netlist "the leaf's l is its drawn body and 0.16 um, on ports A B SUB" -body {
    set path [file join $::mocra_root cells res_unit_wide.spice]
    lassign [lindex [mag_rects [file join $::mocra_root cells res_unit_wide.mag] xpolyres] 0] - y0 - y1
    regexp -line {^XR .* l=(\S+)$} [read_text $path] - l
    list [subckt_ports $path res_unit_wide] [mocra::um [expr {($y1 - $y0) * 5 + 160}]] [format %.3f $l]
} -result {{A B SUB} 3.120 3.120}

# ARRAYS
set r1c1 [mocra::tile res_unit_wide -name res_wide_r1c1 -out $::mocra_out]
set r2c2 [mocra::tile res_unit_wide -rows 2 -cols 2 -groups {A B} -name res_wide_r2c2 -out $::mocra_out]

test res_wide_r1c1-placement "one unit at the array origin" -body {
    set unit [lindex [dict get $r1c1 placement] 0]
    list [llength [dict get $r1c1 placement]] [dict get $unit leaf] [dict get $unit row] \
        [dict get $unit col] [dict get $unit x] [dict get $unit y]
} -result {1 res_unit_wide 0 0 0 0}

test res_wide_r2c2-placement "two groups in common centroid, each on the array centre" -body {
    set groups [lmap unit [dict get $r2c2 placement] {dict get $unit group}]
    list $groups [dict get $r2c2 order] [dict get $r2c2 residual] [dict get $r2c2 least]
} -result {{A B B A} centroid {A {0.000 0.000} B {0.000 0.000}} {A {0.000 0.000} B {0.000 0.000}}}

test res_wide_r2c2-chain "each group chains its two units head to head" -body {
    lmap unit [dict get $r2c2 placement] {lrange [dict get $unit nets] 0 1}
} -result {{A_A A_s1} {B_A B_s1} {B_B B_s1} {A_B A_s1}}

foreach {name result} [list res_wide_r1c1 $r1c1 res_wide_r2c2 $r2c2] {
    test $name-grid "cell size, unit corners and ring offset on the 0.005 um grid" -body {
        set bad {}
        foreach value [concat [dict get $result size] [dict get $result ring offset] \
            {*}[lmap unit [dict get $result placement] {list [dict get $unit x] [dict get $unit y]}]] {
            if {![on_grid $value]} {lappend bad $value}
        }
        set bad
    } -result {}

    test $name-ring "the ptap ring keeps the set clearance from every unit" -body {
        lassign [dict get $result ring offset] ox oy
        lassign [dict get $result size] width height
        set band [dict get $result ring band]
        set leaf_w [mocra::nm [dict get $mocra::leaves res_unit_wide width]]
        set leaf_h [mocra::nm [dict get $mocra::leaves res_unit_wide height]]
        set gap [mocra::nm $mocra::ring_clearance]
        set units [dict get $result placement]
        set x0 [tcl::mathfunc::min {*}[lmap unit $units {dict get $unit x}]]
        set y0 [tcl::mathfunc::min {*}[lmap unit $units {dict get $unit y}]]
        set x1 [tcl::mathfunc::max {*}[lmap unit $units {expr {[dict get $unit x] + $leaf_w}}]]
        set y1 [tcl::mathfunc::max {*}[lmap unit $units {expr {[dict get $unit y] + $leaf_h}}]]
        list [dict get $result ring net] \
            [expr {$ox + $x0 - $band >= $gap && $oy + $y0 - $band >= $gap
                   && $width - $band - ($ox + $x1) >= $gap
                   && $height - $band - ($oy + $y1) >= $gap}]
    } -result {VSS 1}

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

    test $name-body "the body terminal of every unit lands on the ring's net" -body {
        body_nets [dict get $result netlist] $name res_unit_wide
    } -result VSS
}

test res_wide_r2c2-port-names "the two groups' ports are named by group" -body {
    subckt_ports [dict get $r2c2 netlist] res_wide_r2c2
} -result {A_A A_B B_A B_B VSS}

cleanupTests
