# Writes netlist/NAME.spice for every trim bank of design/banks.tcl and
# every OTA of design/ota.tcl: the block schematics at device level, from the
# design tables alone (DR6).
# tclsh design/schematics.tcl [FOLDER], netlist/ by default
source [file join [file dirname [info script]] banks.tcl]
source [file join [file dirname [info script]] ota.tcl]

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

# Both sides' units of one capacitor array, P and N, each unit one MIM plate
# with its top plate first.
proc schematics::cap_array {name} {
    lassign [banks::cap_row $name] cap rows cols units
    set lines [list "* $name: $units cap_unit plates of [string toupper $cap] for each side, P and N, in a" \
        "* ${rows}x$cols centroid array in a ptap ring. Written by design/schematics.tcl from design/banks.tcl;" \
        "* do not edit." ".subckt $name P_TOP P_BOT N_TOP N_BOT VSS"]
    foreach side {P N} {
        for {set index 0} {$index < $units} {incr index} {
            lappend lines "XC$side$index ${side}_TOP ${side}_BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# One OTA, a device per group of every array with its fingers as m. The
# arrays' dummies and spare groups are shorted devices, which LVS drops, so
# they are left out.
proc schematics::ota {name} {
    set lines [list "* $name: two-stage Miller OTA, fully differential, pfet input pair. Written by" \
        "* design/schematics.tcl from design/ota.tcl; do not edit." ".subckt $name [join [ota::ports $name]]"]
    foreach device [ota::devices $name] {
        lassign $device label model d g s b w l m
        if {$model eq "mim"} {
            lappend lines "XC_$label $d $g sky130_fd_pr__cap_mim_m3_1 w=$w l=$l m=$m"
        } elseif {$d eq $g && $g eq $s && $s eq $b} {
            continue
        } else {
            lappend lines "XM_$label $d $g $s $b sky130_fd_pr__${model}_01v8_lvt w=$w l=$l m=$m"
        }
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
foreach name [banks::cap_names] {
    set handle [open [file join $folder $name.spice] w]
    puts $handle [schematics::cap_array $name]
    close $handle
}
foreach name $ota::names {
    set handle [open [file join $folder $name.spice] w]
    puts $handle [schematics::ota $name]
    close $handle
}
