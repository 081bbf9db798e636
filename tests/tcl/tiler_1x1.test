package require tcltest
namespace import -force ::tcltest::*
package require mocra

# HELPERS
proc mag_labels {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set ports {}
    foreach {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} $text] {
        lappend ports [list $name $layer]
    }
    return $ports
}

proc subckt_ports {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $name (.*)$" $text - ports]} {
        error "no subckt $name in $path"
    }
    return $ports
}

proc on_grid {nm} {
    expr {$nm % 5 == 0}
}

# PLACEMENT
foreach leaf {res_unit cap_unit} {
    set result [mocra::tile $leaf -out $::mocra_out]
    set name [dict get $result name]

    test $name-placement "one unit at the array origin" -body {
        lrange [lindex [dict get $result placement] 0] 0 9
    } -result "leaf $leaf row 0 col 0 x 0 y 0"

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

test size-not-yet "a size above 1x1 is refused until the full tiler lands" -body {
    mocra::tile res_unit -rows 2 -out $::mocra_out
} -returnCodes error -match glob -result "*-rows 2 is not drawn yet*"

test unknown-leaf "an unknown leaf is refused, naming it" -body {
    mocra::tile bogus_unit -out $::mocra_out
} -returnCodes error -match glob -result "*unknown leaf 'bogus_unit'*"

test unknown-option "an unknown option is refused, naming it" -body {
    mocra::tile res_unit -size 3 -out $::mocra_out
} -returnCodes error -match glob -result "*unknown option -size*"

test option-without-value "an option with no value is refused" -body {
    mocra::tile res_unit -rows
} -returnCodes error -match glob -result "*option -rows has no value*"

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
