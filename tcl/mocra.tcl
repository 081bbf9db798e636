package provide mocra 0.2

namespace eval mocra {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit sky130A
    variable sizes {1 8}
    variable name_most 64         ;# characters in a cell name
}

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

foreach part {leaves place ring straps netlist layout tiler bank block} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
