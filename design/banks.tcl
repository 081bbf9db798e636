# Design table of the four trim banks of one side. Each bank is a fixed part
# and five segments of 1, 2, 4, 8 and 16 LSB in series, one res_xhigh_po
# device each, and an nfet_01v8_lvt across every segment that shorts it when
# its bit is high; the segments sit at the virtual-ground end with the LSB
# nearest it (docs/trim_bank.md). Sizes follow from design/dsm.tcl and the p
# range of design/spreads.tcl. design/export.tcl prints them for the Python
# side, tcl/bank.tcl draws them and design/schematics.tcl writes netlist/.
source [file join [file dirname [info script]] dsm.tcl]
source [file join [file dirname [info script]] spreads.tcl]

namespace eval banks {
    # BANKS
    # name, resistor of design/dsm.tcl, resistor width (um), switch width (um)
    # The resistor widths are the least of the kit's drawn widths at which the
    # 99th percentile of 4000 banks with segment mismatch stays within 2.5 %;
    # the worst of the 4000 does not (docs/trim_bank.md). The DAC banks'
    # switches hold the pulse excess under 0.12 % at the lowest VGT, the ff,
    # 85 C, 1.08 V crossing included, and the others keep every closed switch
    # under 1 kOhm at the rc corners.
    variable table {
        trim_in1  rin1  0.69 4.0
        trim_dac1 rdac1 0.69 20.0
        trim_2    r2    0.35 4.0
        trim_dac2 rdac2 0.35 8.0
    }
    variable bits 5
    variable switch_l 0.35        ;# um, the least that the specification allows

    # RESISTOR AT TT, 27 C
    # sky130_fd_pr__res_xhigh_po__base in the kit's combined library, the
    # same card as mocra/leaf_values.py, tnom 25 C.
    variable rsheet 2000.0        ;# Ohm per square
    variable etch 0.056           ;# um off the drawn width
    variable crowding 0.0672      ;# um more below crowding_below
    variable crowding_below 0.69
    variable length_bias 0.0592   ;# um off the drawn body
    variable head_ohm_um 188.2    ;# each head, over (weff + head_extra)
    variable head_extra 1.41
    variable body_tc1 [expr {-1.47e-3 - 5e-7 * 2000.0}]
    variable body_tc2 2.7e-6
    variable head_tc1 -4.3e-4
    variable head_tc2 -1.3e-5
    variable tnom 25.0
    variable temp 27.0

    # SWITCH
    # On-resistance times width of an nfet_01v8_lvt of L 0.35 um at tt, 27 C,
    # gate at 1.65 V (VDD + 0.45 V), source at 0.30 V (VCM), body at 0 V,
    # 1 mV across, at W 8 um (benches/trim/switch_ron.sp, make switch-ron);
    # W 4 um and W 20 um give 2.7 % more and 0.3 % less. Each segment is drawn
    # that much longer, so that its step is its LSB weight.
    variable ron_ohm_um 1900.2

    # LAYOUT
    # Drawn body lengths are rounded to the 0.005 um grid. Magic extracts a
    # device's l as its drawn body and 0.16 um, which is the l of the model.
    variable grid 0.005
    variable extracted_extra 0.16
}

# OWN CHECKS
# The p range of every resistor must hold the nominal value, and the drawn
# sizes must be the kit's resistor widths and the specification's devices.
proc banks::check {} {
    variable table
    variable switch_l
    variable bits
    foreach {name resistor w sw} $table {
        if {![dict exists $::spreads::table $resistor]} {
            error "banks: design/spreads.tcl has no range for $resistor ($name)"
        }
        set p_min [dict get $::spreads::table $resistor p_min]
        set p_max [dict get $::spreads::table $resistor p_max]
        if {!([string is double -strict $p_min] && $p_min > 0 && $p_min < 1)} {
            error "banks: p_min of $resistor is $p_min, not a number between 0 and 1"
        }
        if {!([string is double -strict $p_max] && $p_max > 1 && $p_max < Inf)} {
            error "banks: p_max of $resistor is $p_max, not a finite number over 1"
        }
        if {$w ni {0.35 0.69 1.41}} {
            error "banks: $name is $w um wide, not one of the kit's res_xhigh_po widths 0.35, 0.69 and 1.41 um"
        }
        if {!([string is double -strict $sw] && $sw > 0 && $sw < Inf)} {
            error "banks: the switch width of $name is $sw, not a positive number of um"
        }
    }
    if {!([string is double -strict $switch_l] && $switch_l >= 0.35 && $switch_l < Inf)} {
        error "banks: switch_l is $switch_l, the specification's nfet_01v8_lvt is 0.35 um long or more"
    }
    if {$bits != 5} {
        error "banks: bits is $bits, the banks have five"
    }
}

proc banks::names {} {
    variable table
    lmap {name resistor w sw} $table {set name}
}

proc banks::row {name} {
    variable table
    foreach {bank resistor w sw} $table {
        if {$bank eq $name} {
            return [list $resistor $w $sw]
        }
    }
    error "banks: no bank $name, the banks are [names]"
}

proc banks::resistor {name} {lindex [row $name] 0}
proc banks::width {name} {lindex [row $name] 1}
proc banks::switch_w {name} {lindex [row $name] 2}

proc banks::value {name} {
    variable ::dsm::rin1
    switch -- [resistor $name] {
        rin1 - rdac1 {return $::dsm::rin1}
        r2 {return [dsm::r2]}
        rdac2 {return [dsm::rdac2]}
    }
}

proc banks::spread {name key} {
    dict get $::spreads::table [resistor $name] $key
}

# The plain series bank's least worst error e over p_min to p_max: the fixed
# part is (1 + e) / p_max, the LSB 2 e / (1 - e) times the fixed part, and the
# fixed part and 31 LSB make (1 - e) / p_min, all against the nominal value.
proc banks::closed_form {p_min p_max} {
    set low 0.0
    set high 0.5
    for {set i 0} {$i < 200} {incr i} {
        set e [expr {($low + $high) / 2}]
        set fixed [expr {(1 + $e) / $p_max}]
        if {$fixed * (1 + 62 * $e / (1 - $e)) < (1 - $e) / $p_min} {
            set low $e
        } else {
            set high $e
        }
    }
    set e [expr {($low + $high) / 2}]
    set fixed [expr {(1 + $e) / $p_max}]
    list $e $fixed [expr {$fixed * 2 * $e / (1 - $e)}]
}

proc banks::worst_quantisation {name} {lindex [closed_form [spread $name p_min] [spread $name p_max]] 0}
proc banks::fixed_ohm {name} {expr {[lindex [closed_form [spread $name p_min] [spread $name p_max]] 1] * [value $name]}}
proc banks::lsb_ohm {name} {expr {[lindex [closed_form [spread $name p_min] [spread $name p_max]] 2] * [value $name]}}
proc banks::switch_ohm {name} {variable ron_ohm_um; expr {$ron_ohm_um / [switch_w $name]}}

# DEVICE LENGTHS
proc banks::weff {w} {
    variable etch
    variable crowding
    variable crowding_below
    expr {$w - $etch - $crowding * max($crowding_below - $w, 0.0)}
}

# The kit model's value of a device of model length l (um) at tt, 27 C.
proc banks::device_ohm {w l} {
    variable rsheet
    variable length_bias
    variable head_ohm_um
    variable head_extra
    variable body_tc1
    variable body_tc2
    variable head_tc1
    variable head_tc2
    variable tnom
    variable temp
    set d [expr {$temp - $tnom}]
    set weff [weff $w]
    set body [expr {$rsheet * ($l - $length_bias) / $weff * (1 + $body_tc1 * $d + $body_tc2 * $d * $d)}]
    set head [expr {$head_ohm_um / ($weff + $head_extra) * (1 + $head_tc1 * $d + $head_tc2 * $d * $d)}]
    expr {$body + 2 * $head}
}

# The drawn body length of one device of the given value, on the grid.
proc banks::length_for {w ohm} {
    variable grid
    variable extracted_extra
    set heads [device_ohm $w 0.0]
    set per_um [expr {[device_ohm $w 1.0] - $heads}]
    set exact [expr {($ohm - $heads) / $per_um - $extracted_extra}]
    if {$exact <= 0} {
        error "banks: $ohm Ohm is less than a device's heads at width $w um"
    }
    expr {$grid * round($exact / $grid)}
}

# The value of a device of the given drawn body length.
proc banks::drawn_device_ohm {w length} {
    variable extracted_extra
    device_ohm $w [expr {$length + $extracted_extra}]
}

# Parts from the far end to the virtual-ground end: the fixed part, then the
# segments from 16 LSB down to 1 LSB. Each is {part weight ohm length}, the
# weight in LSB (0 for the fixed part). The fixed part gives up the five
# closed switches, so that code 31 lands on the table's lowest value.
proc banks::parts {name} {
    variable bits
    set w [width $name]
    set fixed [expr {[fixed_ohm $name] - $bits * [switch_ohm $name]}]
    set parts [list [list f 0 $fixed [length_for $w $fixed]]]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        set ohm [expr {$weight * [lsb_ohm $name] + [switch_ohm $name]}]
        lappend parts [list s$weight $weight $ohm [length_for $w $ohm]]
    }
    return $parts
}

# The drawn value of each part, from its grid length.
proc banks::drawn_ohm {name part} {
    foreach item [parts $name] {
        lassign $item label weight ohm length
        if {$label eq $part} {
            return [drawn_device_ohm [width $name] $length]
        }
    }
    error "banks: $name has no part $part"
}

# Resistance at a code at tt, 27 C: open segments at their drawn value,
# closed ones at the switch's on-resistance. Bit b shorts the 2^b segment.
proc banks::code_ohm {name code} {
    set total 0.0
    foreach item [parts $name] {
        lassign $item label weight ohm length
        set drawn [drawn_device_ohm [width $name] $length]
        if {$weight > 0 && ($code & $weight)} {
            set drawn [expr {$drawn * [switch_ohm $name] / ($drawn + [switch_ohm $name])}]
        }
        set total [expr {$total + $drawn}]
    }
    return $total
}

# The code whose drawn resistance is nearest the nominal value.
proc banks::nominal_code {name} {
    set best 0
    set least Inf
    for {set code 0} {$code < 32} {incr code} {
        set miss [expr {abs([code_ohm $name $code] / [value $name] - 1)}]
        if {$miss < $least} {
            set least $miss
            set best $code
        }
    }
    return $best
}

proc banks::devices {name} {llength [parts $name]}
proc banks::device_total {} {tcl::mathop::+ {*}[lmap name [names] {devices $name}]}

# CAPACITOR ARRAYS
# C1 and C2 of both sides from cap_unit, P and N in centroid order. C1 takes
# more units than one 8x8 array holds, so it is split over two arrays whose
# P groups are joined, and N groups likewise. Each entry: name, capacitor,
# rows, cols, units per side.
namespace eval banks {
    variable caps {
        c1_a c1 6 7 21
        c1_b c1 5 8 20
        c2   c2 6 6 18
    }
}

proc banks::cap_names {} {
    variable caps
    lmap {name cap rows cols units} $caps {set name}
}

proc banks::cap_row {name} {
    variable caps
    foreach {array cap rows cols units} $caps {
        if {$array eq $name} {
            if {$rows * $cols != 2 * $units} {
                error "banks: $name is $rows by $cols, which does not hold $units units a side"
            }
            return [list $cap $rows $cols $units]
        }
    }
    error "banks: no capacitor array $name, the arrays are [cap_names]"
}

# Units a side of C1 or C2 over all its arrays, against design/dsm.tcl.
proc banks::cap_units {cap} {
    variable caps
    set total 0
    foreach {array name rows cols units} $caps {
        if {$name eq $cap} {incr total $units}
    }
    set asked [expr {$cap eq "c1" ? $::dsm::c1_units : [dsm::c2_units]}]
    if {$total != $asked} {
        error "banks: the arrays hold $total units of $cap a side, design/dsm.tcl asks $asked"
    }
    return $total
}

banks::check
