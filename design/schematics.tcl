# Writes netlist/NAME.spice for every trim bank of design/banks.tcl: the
# block schematics at device level, from the design table alone (DR6).
# tclsh design/schematics.tcl [FOLDER], netlist/ by default
source [file join [file dirname [info script]] banks.tcl]

namespace eval schematics {
    variable ports {FAR VG B0 B1 B2 B3 B4 VSS}
}

# The kit's model of each drawn width; Magic extracts l as the body plus 0.16 um.
proc schematics::model {w} {
    switch -- $w {
        0.35 {return sky130_fd_pr__res_xhigh_po_0p35}
        0.69 {return sky130_fd_pr__res_xhigh_po_0p69}
        1.41 {return sky130_fd_pr__res_xhigh_po_1p41}
    }
    error "schematics: no res_xhigh_po model of width $w um"
}

proc schematics::bank {name} {
    variable ports
    set w [banks::width $name]
    set model [model $w]
    set lines [list "* $name: one side of [string toupper [banks::resistor $name] 0 0]'s trim bank, a fixed part and five" \
        "* segments of 16 to 1 LSB from FAR to VG, each segment shorted by an nfet_01v8_lvt" \
        "* when its bit is high. Written by design/schematics.tcl from design/banks.tcl; do not edit." \
        ".subckt $name [join $ports]"]
    set nodes {FAR N1 N2 N3 N4 N5 VG}
    set index 0
    foreach part [banks::parts $name] {
        lassign $part label weight ohm length
        set a [lindex $nodes $index]
        set b [lindex $nodes [expr {$index + 1}]]
        lappend lines [format "XR%s %s %s VSS %s l=%.3f" [string toupper $label] $a $b $model [expr {$length + 0.16}]]
        if {$weight > 0} {
            set bit [expr {int(log($weight) / log(2) + 0.5)}]
            lappend lines [format "XM%d %s B%d %s VSS sky130_fd_pr__nfet_01v8_lvt w=%s l=%s" \
                $bit $a $bit $b [banks::switch_w $name] $banks::switch_l]
        }
        incr index
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

set folder [file join [file dirname [file normalize [info script]]] .. netlist]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder
foreach name [banks::names] {
    set handle [open [file join $folder $name.spice] w]
    puts $handle [schematics::bank $name]
    close $handle
}
