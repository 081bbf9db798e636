# TRIM BANK
# One side of one trimmed resistor: the fixed part and five segments, one
# res_xhigh_po device each, in series from FAR to VG, and one nfet_01v8_lvt
# across every segment with its gate on a pin B0 to B4 (bit b shorts the
# 2^b LSB segment). The sizes come from design/banks.tcl.
#
# The devices stand in three columns, bottoms level: the fixed part (its top
# head is FAR), the 16 LSB segment, and the 8, 4, 2 and 1 LSB segments
# stacked head to head, the 1 LSB at the bottom with VG on its lower head.
# Every node between parts drops on its own metal2 line to a row of five
# series switches on one diffusion below the columns, whose contacts are the
# nodes in chain order. The row and the columns sit in a ptap ring on VSS,
# which is the resistors' and the switches' body.
namespace eval mocra {
    # device cell, as res_unit.mag: heads 2.16 um, 0.42 um above and below,
    # 0.325 um of space beside the poly, viali 0.09 um in from the sides and
    # 0.28 um in from the ends of each head
    variable bank_device {head 2160 margin_y 420 margin_x 325 via_x 90 via_y 280}
    # switch row: least contact pitch, contact and its space to both gates,
    # landing pads; the pitch grows with the gate length
    variable bank_switch {pitch 600 contact_gates 320 gap 1000 land 400 pad 400 via 260 line 380 gate_pad 330 pin_drop 1300}
}

# DEVICE CELL
# The shapes of one device of the given drawn width and body length (nm),
# in the cell's own coordinates, as {layer x0 y0 x1 y1} in nm.
proc mocra::device_shapes {w body} {
    variable bank_device
    dict with bank_device {}
    set x0 $margin_x
    set x1 [expr {$margin_x + $w}]
    set low_end [expr {$margin_y + $head}]
    set high_start [expr {$low_end + $body}]
    set top [expr {$high_start + $head}]
    set shapes {}
    foreach {y0 y1} [list $margin_y $low_end $high_start $top] {
        # metal1 around the viali, as in res_unit.mag
        set vx0 [expr {$x0 + $via_x}]
        set vx1 [expr {$x1 - $via_x}]
        set vy0 [expr {$y0 + $via_y}]
        set vy1 [expr {$y1 - $via_y}]
        lappend shapes [list xpolycontact $x0 $y0 $x1 $y1] [list viali $vx0 $vy0 $vx1 $vy1] \
            [list metal1 $x0 $vy1 $x1 $y1] [list metal1 $x0 $vy0 $vx0 $vy1] \
            [list metal1 $vx1 $vy0 $x1 $vy1] [list metal1 $x0 $y0 $x1 $vy0]
    }
    lappend shapes [list xpolyres $x0 $low_end $x1 $high_start]
    return $shapes
}

proc mocra::device_size {w body} {
    variable bank_device
    dict with bank_device {}
    list [expr {$w + 2 * $margin_x}] [expr {$body + 2 * ($head + $margin_y)}]
}

# Writes NAME.mag in the folder, in Magic's units of 5 nm.
proc mocra::write_device_mag {name w body folder} {
    lassign [device_size $w $body] width height
    set layers {}
    foreach shape [device_shapes $w $body] {
        lassign $shape layer x0 y0 x1 y1
        dict lappend layers $layer "rect [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]"
    }
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
    foreach layer {xpolycontact xpolyres viali metal1} {
        lappend lines "<< $layer >>" {*}[dict get $layers $layer]
    }
    lappend lines "<< properties >>" "string FIXED_BBOX 0 0 [expr {$width / 5}] [expr {$height / 5}]" "<< end >>"
    set handle [open [file join $folder $name.mag] w]
    puts $handle [join $lines \n]
    close $handle
}

# The m1 boxes of a device's heads, {y0 y1} each, low then high, for a cell
# at height y.
proc mocra::head_boxes {y body} {
    variable bank_device
    set margin [dict get $bank_device margin_y]
    set head [dict get $bank_device head]
    list [list [expr {$y + $margin}] [expr {$y + $margin + $head}]] \
        [list [expr {$y + $margin + $head + $body}] [expr {$y + $margin + 2 * $head + $body}]]
}

# PLAN
# The bank's parts as {part weight ohm length} from design/banks.tcl, far
# end first. Returns the plan that write_layout takes, with the parts'
# cells and places for the placement file.
proc mocra::bank_plan {name w_um switch_w_um switch_l_um parts} {
    variable bank_device
    variable bank_switch
    set w [nm $w_um]
    set sw [nm $switch_w_um]
    set sl [nm $switch_l_um]
    if {[llength $parts] != 6 || [lindex $parts 0 0] ne "f"} {
        error "mocra::bank: $name needs a fixed part and five segments, far end first"
    }
    set units {}
    set shapes {}
    set devices {}

    # columns: x of each column's cell, bottom at y 0
    lassign [device_size $w 0] pitch -
    set column_x [list 0 $pitch [expr {2 * $pitch}]]
    set poly_x0 [lmap x $column_x {expr {$x + [dict get $bank_device margin_x]}}]
    set poly_x1 [lmap x $poly_x0 {expr {$x + $w}}]

    # fixed part and 16 LSB segment
    set placed {}
    foreach part [lrange $parts 0 1] column {0 1} {
        lassign $part label weight ohm length
        set body [nm $length]
        set cell ${name}_$label
        lappend units [dict create leaf $cell x [lindex $column_x $column] y 0 orient 0]
        lappend devices [list $label $cell $weight $length $w_um [lindex $column_x $column] 0]
        dict set placed $label [list $column 0 $body]
    }
    # stacked column, 1 LSB at the bottom
    set y 0
    foreach part [lreverse [lrange $parts 2 end]] {
        lassign $part label weight ohm length
        set body [nm $length]
        set cell ${name}_$label
        lappend units [dict create leaf $cell x [lindex $column_x 2] y $y orient 0]
        lappend devices [list $label $cell $weight $length $w_um [lindex $column_x 2] $y]
        dict set placed $label [list 2 $y $body]
        set y [expr {$y + [lindex [device_size $w $body] 1]}]
    }

    # switch contacts: the far node five least pitches left of the stacked
    # column's middle, then one pitch to the right for each node down the
    # chain, so that a longer gate widens the row to the right, over the
    # stacked column, and not past the fixed part
    set least_pitch [dict get $bank_switch pitch]
    set pitch_s [expr {max($least_pitch, $sl + [dict get $bank_switch contact_gates])}]
    set pitch_s [expr {10 * (($pitch_s + 9) / 10)}]
    set centre2 [expr {([lindex $poly_x0 2] + [lindex $poly_x1 2]) / 2}]
    set contact_x {}
    for {set k 0} {$k < 6} {incr k} {
        lappend contact_x [expr {$centre2 - 5 * $least_pitch + $k * $pitch_s}]
    }
    set pad [dict get $bank_switch pad]
    set half_pad [expr {$pad / 2}]
    set via [dict get $bank_switch via]
    set line_w [dict get $bank_switch line]

    # node origins {x y}: where each node's via1 sits on its m1
    set labels {}
    set origins {}
    # n1: bottom heads of the fixed part and the 16 LSB segment, bridged
    lassign [lindex [head_boxes 0 [lindex [dict get $placed f] 2]] 0] hy0 hy1
    set x0 [lindex $contact_x 0]
    lappend shapes [rect metal1 [expr {min($x0 - $half_pad, [lindex $poly_x0 0])}] $hy0 [lindex $poly_x1 1] $hy1]
    lappend origins [list $x0 [expr {($hy0 + $hy1) / 2}]]
    # n2: top heads of the 16 LSB segment and of the stack's 8 LSB segment
    lassign [dict get $placed s16] - y16 body16
    lassign [lindex [head_boxes $y16 $body16] 1] ty0 ty1
    lassign [dict get $placed s8] - y8 body8
    lassign [lindex [head_boxes $y8 $body8] 1] sy0 sy1
    set x1 [lindex $contact_x 1]
    lappend shapes [rect metal1 [expr {$x1 - $half_pad}] $ty0 [lindex $poly_x1 1] $ty1]
    lappend shapes [rect metal1 [lindex $poly_x0 1] $ty0 [lindex $poly_x1 1] $sy1]
    lappend shapes [rect metal1 [lindex $poly_x0 1] $sy0 [lindex $poly_x1 2] $sy1]
    lappend origins [list $x1 [expr {($ty0 + $ty1) / 2}]]
    # n3, n4, n5: the stack's joints, bridged and carried left to their lines
    foreach upper {s8 s4 s2} lower {s4 s2 s1} k {2 3 4} {
        lassign [dict get $placed $upper] - yu bodyu
        lassign [dict get $placed $lower] - yl bodyl
        set low [lindex [head_boxes $yl $bodyl] 1]
        set high [lindex [head_boxes $yu $bodyu] 0]
        set jy0 [expr {[lindex $low 1] - $pad}]
        set jy1 [expr {[lindex $high 0] + $pad}]
        set xk [lindex $contact_x $k]
        lappend shapes [rect metal1 [expr {min($xk - $half_pad, [lindex $poly_x0 2])}] $jy0 [lindex $poly_x1 2] $jy1]
        lappend origins [list $xk [expr {($jy0 + $jy1) / 2}]]
    }
    # VG: the 1 LSB segment's bottom head, bridged to its line
    lassign [dict get $placed s1] - y1 body1
    lassign [lindex [head_boxes $y1 $body1] 0] vy0 vy1
    set x5 [lindex $contact_x 5]
    lappend shapes [rect metal1 [expr {min($x5 - $half_pad, [lindex $poly_x0 2])}] $vy0 \
        [expr {max($x5 + $half_pad, [lindex $poly_x1 2])}] $vy1]
    lappend origins [list $x5 [expr {($vy0 + $vy1) / 2}]]

    # switch row below the columns
    set gap [dict get $bank_switch gap]
    set land [dict get $bank_switch land]
    set diff_top [expr {-$gap - $land - $pad}]
    set diff_bottom [expr {$diff_top - $sw}]
    set land_y [expr {$diff_top + $land}]
    set dx0 [expr {[lindex $contact_x 0] - 145}]
    set dx1 [expr {[lindex $contact_x 5] + 145}]
    foreach k {0 1 2 3 4 5} xk $contact_x origin $origins {
        # diffusion contact column, its m1 up to the landing pad, the via and
        # the metal2 line up to the node
        set cx0 [expr {$xk - 85}]
        set cx1 [expr {$xk + 85}]
        lappend shapes [list ndiffc $cx0 [expr {$diff_bottom + 60}] $cx1 [expr {$diff_top - 60}]]
        lappend shapes [list locali [expr {$xk - 100}] [expr {$diff_bottom - 20}] [expr {$xk + 100}] [expr {$diff_top + 20}]]
        lappend shapes [list viali $cx0 [expr {$diff_bottom + 60}] $cx1 [expr {$diff_top - 60}]]
        lappend shapes [rect metal1 [expr {$xk - 115}] $diff_bottom [expr {$xk + 115}] $land_y]
        lappend shapes [rect metal1 [expr {$xk - $half_pad}] [expr {$land_y - $half_pad}] \
            [expr {$xk + $half_pad}] [expr {$land_y + $half_pad}]]
        lappend shapes [square via1 $xk $land_y $via]
        lassign $origin ox oy
        lappend shapes [rect metal1 [expr {$ox - $half_pad}] [expr {$oy - $half_pad}] \
            [expr {$ox + $half_pad}] [expr {$oy + $half_pad}]]
        lappend shapes [square via1 $ox $oy $via]
        lappend shapes [rect metal2 [expr {$xk - $line_w / 2}] [expr {$land_y - $line_w / 2}] \
            [expr {$xk + $line_w / 2}] [expr {$oy + $line_w / 2}]]
    }
    # diffusion between the contacts and the gates
    set gate_pad [dict get $bank_switch gate_pad]
    set pin_drop [dict get $bank_switch pin_drop]
    set half_l [expr {$sl / 2}]
    set previous $dx0
    foreach bit {4 3 2 1 0} k {0 1 2 3 4} {
        set gx [expr {([lindex $contact_x $k] + [lindex $contact_x [expr {$k + 1}]]) / 2}]
        lappend shapes [list ndiff $previous $diff_bottom [expr {$gx - $half_l}] $diff_top]
        lappend shapes [list nmoslvt [expr {$gx - $half_l}] $diff_bottom [expr {$gx + $half_l}] $diff_top]
        set previous [expr {$gx + $half_l}]
        # gate: poly past the diffusion, down to a contact, li and m1 pin
        set py [expr {$diff_bottom - $pin_drop}]
        lappend shapes [list poly [expr {$gx - $half_l}] [expr {$diff_top}] [expr {$gx + $half_l}] [expr {$diff_top + 150}]]
        lappend shapes [list poly [expr {$gx - $half_l}] [expr {$py + $gate_pad / 2}] [expr {$gx + $half_l}] $diff_bottom]
        lappend shapes [square poly $gx $py $gate_pad]
        lappend shapes [square polycont $gx $py 170]
        lappend shapes [rect locali [expr {$gx - 85}] [expr {$py + 165}] [expr {$gx + 85}] [expr {$py - 330}]]
        lappend shapes [square viali $gx [expr {$py - 415}] 170]
        lappend shapes [rect metal1 [expr {$gx - 145}] [expr {$py - 560}] [expr {$gx + 145}] [expr {$py - 270}]]
        lappend labels [list B$bit metal1 $gx [expr {$py - 415}]]
    }
    lappend shapes [list ndiff $previous $diff_bottom $dx1 $diff_top]

    # pins: FAR on the fixed part's top head, VG on the switch row's last contact
    lassign [dict get $placed f] - yf bodyf
    lassign [lindex [head_boxes $yf $bodyf] 1] fy0 fy1
    lappend labels [list FAR metal1 [expr {([lindex $poly_x0 0] + [lindex $poly_x1 0]) / 2}] [expr {($fy0 + $fy1) / 2}]]
    lappend labels [list VG metal1 [lindex $contact_x 5] [expr {$diff_bottom + $sw / 2}]]

    # move everything so that the lower-left corner of all is at 0 0
    set xs {}
    set ys {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    foreach unit $units {
        lassign [device_size $w 0] width -
        lappend xs [dict get $unit x] [expr {[dict get $unit x] + $width}]
        lappend ys [dict get $unit y]
    }
    set top 0
    foreach item $devices {
        lassign $item label cell weight length width_um x y
        set top [expr {max($top, $y + [lindex [device_size $w [nm $length]] 1])}]
    }
    lappend ys $top
    set min_x [tcl::mathfunc::min {*}$xs]
    set min_y [tcl::mathfunc::min {*}$ys]
    set max_x [tcl::mathfunc::max {*}$xs]
    set max_y [tcl::mathfunc::max {*}$ys]
    set shift_x [expr {-$min_x}]
    set shift_y [expr {-$min_y}]
    set moved_shapes [lmap shape $shapes {
        lassign $shape layer a b c d
        list $layer [expr {$a + $shift_x}] [expr {$b + $shift_y}] [expr {$c + $shift_x}] [expr {$d + $shift_y}]
    }]
    set moved_units [lmap unit $units {
        dict set unit x [expr {[dict get $unit x] + $shift_x}]
        dict set unit y [expr {[dict get $unit y] + $shift_y}]
    }]
    set moved_labels [lmap label $labels {
        lassign $label net layer x y
        list $net $layer [expr {$x + $shift_x}] [expr {$y + $shift_y}]
    }]
    set moved_devices [lmap item $devices {
        lassign $item label cell weight length width_um x y
        list $label $cell $weight $length $width_um [expr {$x + $shift_x}] [expr {$y + $shift_y}]
    }]
    return [dict create units $moved_units shapes $moved_shapes labels $moved_labels \
        size [list [expr {$max_x - $min_x}] [expr {$max_y - $min_y}]] devices $moved_devices]
}

# PLACEMENT FILE
# What the bank was built from, for the layout reader: each part's cell,
# weight in LSB, drawn width and body length.
proc mocra::write_bank_place {name switch_w_um switch_l_um devices folder} {
    set lines [list "# $name, written by mocra::bank with its layout" "bank $name" "ring ptap VSS" \
        "switch $switch_w_um $switch_l_um"]
    foreach label {f s16 s8 s4 s2 s1} {
        set item [lsearch -inline -index 0 $devices $label]
        lassign $item label cell weight length width_um
        lappend lines "part $label $cell $weight $width_um $length"
    }
    set handle [open [file join $folder $name.place] w]
    puts $handle [join $lines \n]
    close $handle
}

# ARGUMENTS
# Each number of a bank, before anything is drawn: the kit's resistor widths,
# the specification's least switch length, and six parts of positive length
# with their own labels.
proc mocra::bank_check {w_um switch_w_um switch_l_um parts} {
    set kit_widths {0.35 0.69 1.41}
    if {![string is double -strict $w_um] || $w_um ni $kit_widths} {
        error "mocra::bank: the resistor width '$w_um' is not a res_xhigh_po width of the kit, [join $kit_widths {, }] um"
    }
    if {![string is double -strict $switch_w_um] || !($switch_w_um > 0 && $switch_w_um < Inf)} {
        error "mocra::bank: the switch width '$switch_w_um' is not a positive number of um"
    }
    if {![string is double -strict $switch_l_um] || !($switch_l_um >= 0.35 && $switch_l_um < Inf)} {
        error "mocra::bank: the switch length '$switch_l_um' is under the 0.35 um of the specification's nfet_01v8_lvt or no number"
    }
    set labels {}
    foreach part $parts {
        if {[llength $part] != 4} {
            error "mocra::bank: the part '$part' is not {label weight ohm length}"
        }
        lassign $part label weight ohm length
        if {$label ni {f s16 s8 s4 s2 s1}} {
            error "mocra::bank: the part label '$label' is not f, s16, s8, s4, s2 or s1"
        }
        if {$label in $labels} {
            error "mocra::bank: the part label $label is given twice"
        }
        lappend labels $label
        if {![string is double -strict $length] || !($length > 0 && $length < Inf)} {
            error "mocra::bank: the length '$length' of part $label is not a positive number of um"
        }
    }
}

# mocra::bank NAME W SWITCH_W SWITCH_L PARTS -out DIR
# Writes DIR/mag/NAME.mag, DIR/gds/NAME.gds and DIR/place/NAME.place, and
# the device cells into DIR/bank_cells.
proc mocra::bank {name w_um switch_w_um switch_l_um parts args} {
    variable ring_pieces
    kit_check
    set out build
    set given {}
    foreach {option value} $args {
        switch -- $option {
            -out {set out $value}
            default {error "mocra::bank: unknown option '$option'; the options are -out"}
        }
        if {$option in $given} {
            error "mocra::bank: option $option is given twice"
        }
        lappend given $option
    }
    if {[llength $args] % 2} {
        error "mocra::bank: option [lindex $args end] has no value"
    }
    check_out $out mocra::bank
    check_name $name mocra::bank
    claim_name $name $out mocra::bank
    bank_check $w_um $switch_w_um $switch_l_um $parts
    set plan [bank_plan $name $w_um $switch_w_um $switch_l_um $parts]
    set cells [file join $out bank_cells]
    file mkdir $cells
    foreach item [dict get $plan devices] {
        lassign $item label cell weight length width_um
        write_device_mag $cell [nm $width_um] [nm $length] $cells
    }
    addpath [file normalize $cells]
    set ring [ring ptap {*}[dict get $plan size]]

    set stage [file join $out .stage_$name]
    file delete -force $stage
    file mkdir $stage
    set code [catch {
        write_layout $name $plan $ring $stage
        write_bank_place $name $switch_w_um $switch_l_um [dict get $plan devices] $stage
        foreach {kind ext} {mag mag gds gds place place} {
            file mkdir [file join $out $kind]
            file rename -force [file join $stage $name.$ext] [file join $out $kind $name.$ext]
        }
    } message]
    catch {file delete -force $stage}
    if {$code} {
        error "mocra::bank: $name was not written: $message"
    }
    return [dict create name $name size [dict get $ring size] devices [dict get $plan devices]]
}
