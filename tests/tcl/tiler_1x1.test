package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]

# PLACEMENT
foreach leaf {res_unit cap_unit} {
    set result [mocra::tile $leaf -out $::mocra_out]
    set name [dict get $result name]

    test $name-placement "one unit at the array origin" -body {
        set unit [lindex [dict get $result placement] 0]
        list [llength [dict get $result placement]] [dict get $unit leaf] [dict get $unit row] \
            [dict get $unit col] [dict get $unit x] [dict get $unit y]
    } -result [list 1 $leaf 0 0 0 0]

    test $name-grid "cell size and unit offset on the 0.005 um grid" -body {
        set sizes [concat [dict get $result size] [dict get $result ring offset]]
        set bad {}
        foreach value $sizes {
            if {![on_grid $value]} {lappend bad $value}
        }
        set bad
    } -result {}

    test $name-ring "ring encloses the unit with the set clearance" -body {
        lassign [dict get $result ring offset] ox oy
        lassign [dict get $result size] width height
        set band [dict get $result ring band]
        set leafw [mocra::nm [dict get $mocra::leaves $leaf width]]
        set leafh [mocra::nm [dict get $mocra::leaves $leaf height]]
        set gap [mocra::nm $mocra::ring_clearance]
        expr {$ox - $band >= $gap && $oy - $band >= $gap
              && $width - $band - ($ox + $leafw) >= $gap
              && $height - $band - ($oy + $leafh) >= $gap}
    } -result 1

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

test res_r1c1-body "the body terminal of the resistor unit lands on the ring's net" -body {
    body_nets [file join $::mocra_out spice res_r1c1.spice] res_r1c1 res_unit
} -result VSS

# ARGUMENT ERRORS
test size-zero "a size of 0 is refused, naming the argument" -body {
    mocra::tile res_unit -rows 0 -out $::mocra_out
} -returnCodes error -match glob -result "*-rows must be an integer from 1 to 8, not '0'"

test size-nine "a size of 9 is refused, naming the argument" -body {
    mocra::tile res_unit -cols 9 -out $::mocra_out
} -returnCodes error -match glob -result "*-cols must be an integer from 1 to 8, not '9'"

test size-word "a size that is no number is refused" -body {
    mocra::tile res_unit -rows two -out $::mocra_out
} -returnCodes error -match glob -result "*-rows must be an integer*'two'"

test unknown-leaf "an unknown leaf is refused, naming it" -body {
    mocra::tile bogus_unit -out $::mocra_out
} -returnCodes error -match glob -result "*unknown leaf 'bogus_unit'*"

test unknown-option "an unknown option is refused, naming it" -body {
    mocra::tile res_unit -size 3 -out $::mocra_out
} -returnCodes error -match glob -result "*unknown option -size*"

test option-without-value "an option with no value is refused" -body {
    mocra::tile res_unit -rows
} -returnCodes error -match glob -result "*option -rows has no value*"

# Each refused call below gets a folder of its own, which must not appear.
proc refused {args} {
    set out [file join $::mocra_out refused]
    file delete -force $out
    set code [catch {mocra::tile {*}$args -out $out} message]
    list $code $message [file exists $out]
}

foreach {value} {0x1 01 +1 { 1} {1 } 1.0} {
    test size-plain-[string map {{ } _} $value] "size '$value' is refused and names no file" -body {
        refused res_unit -rows $value
    } -result [list 1 "mocra::tile: -rows must be an integer from 1 to 8, not '$value'" 0]
}

test option-value-is-option "an option followed by another option is refused, naming the first" -body {
    refused res_unit -rows -name res_bad
} -result {1 {mocra::tile: option -rows has no value} 0}

test no-leaf "a call with options and no leaf says that the leaf is missing" -body {
    refused -rows 1
} -match glob -result {1 {mocra::tile: no leaf given, the first argument must be one of *} 0}

test no-arguments "a call with no argument says that the leaf is missing" -body {
    mocra::tile
} -returnCodes error -match glob -result {mocra::tile: no leaf given*}

test ring-unknown "an unknown ring type is refused as such" -body {
    refused res_unit -ring bogus
} -result {1 {mocra::tile: unknown ring type 'bogus', known types are none ntap ptap} 0}

# NAMES
foreach taken {res_unit cap_unit ptap_edge ntap_corner ndummy} {
    test name-taken-$taken "-name $taken is refused and the leaf is left as it was" -body {
        set children [cellname list children res_unit]
        lassign [refused cap_unit -name $taken] code message made
        list $code $message $made [expr {[cellname list children res_unit] eq $children}]
    } -result [list 1 "mocra::tile: -name $taken is a leaf or ring piece of mocra and cannot name an array" 0 1]
}

foreach {label bad} {space {res a} slash res/a dot res.a digit 1res empty_word { }} {
    test name-plain-$label "-name '$bad' is refused as no plain cell name" -body {
        refused res_unit -name $bad
    } -result [list 1 "mocra::tile: -name '$bad' is not a plain cell name, which is a letter followed by letters, digits or _" 0]
}

test name-own "an own plain name is taken for all three views" -body {
    set result [mocra::tile res_unit -name res_own_1 -out $::mocra_out]
    list [dict get $result name] \
        [file exists [file join $::mocra_out mag res_own_1.mag]] \
        [file exists [file join $::mocra_out gds res_own_1.gds]] \
        [file exists [file join $::mocra_out spice res_own_1.spice]]
} -result {res_own_1 1 1 1}

# HALF-WRITTEN OUTPUT
test views-all-or-none "when the netlist cannot be written no layout is left either" -body {
    set out [file join $::mocra_out blocked]
    file delete -force $out
    file mkdir $out
    # a plain file where the netlist folder should go
    close [open [file join $out spice] w]
    set code [catch {mocra::tile res_unit -out $out} message]
    list $code [string match "mocra::tile: res_r1c1 was not written: *" $message] \
        [lsort [glob -nocomplain -tails -directory $out *]] \
        [glob -nocomplain -tails -directory $out .stage*]
} -result {1 1 spice {}}

# KIT
test kit-nokit "a kit that is not installed is refused" -body {
    mocra::kit_check nokit
} -returnCodes error -match glob -result "*kit 'nokit' is not installed*"

test kit-sky130A "the installed kit is accepted" -body {
    file isdirectory [mocra::kit_check sky130A]
} -result 1

test kit-no-root "no PDK_ROOT is refused" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set code [catch {mocra::kit_check} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*PDK_ROOT is not set*" $message]
} -result {1 1}

cleanupTests
