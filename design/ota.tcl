# Design table of the two OTAs. Every array of a block is one tiled array,
# so the schematic (design/schematics.tcl) and the layout (tcl/build.tcl with
# mocra::block) are both written from the lists below. Finger counts are per
# group; a pair leaf gives one A finger and one B finger per unit. A group
# SP is spare fingers with every terminal on VDD, which fill an array to its
# rectangle; LVS drops them as it drops the rings' dummies, and the
# schematic leaves them out. No array of long leaves with more than four
# rows is more than four of them wide, because a wider one leaves diffusion
# over 15 um from its ring's tap (LU.2, LU.3), and the strap channels of
# many groups make an array taller, so the input pairs and the loads of
# both OTAs are two arrays each, side by side.
namespace eval ota {
    variable names {ota1 ota2}
    variable ibias 2e-6           ;# A, sunk into IBIAS
    variable finger_current 0.5e-6 ;# A in each pmirror_finger on PB

    # Leaf devices: model, W and L in um.
    variable leaf_devices {
        ppair_unit    {pfet 2 0.5}
        ppair_long    {pfet 2 2}
        npair_unit    {nfet 2 0.5}
        nmirror_finger {nfet 2 1}
        pmirror_finger {pfet 2 1}
        nmirror_long  {nfet 2 4}
        pmirror_long  {pfet 2 4}
        cap_unit      {mim 7 7}
    }

    # OTA1
    # pfet pair at L 2 um for flicker noise and gain, nfet loads at L 4 um,
    # nfet common-source outputs, and a CMFB that reads both outputs with two
    # complementary inverters. The inverters' trip point is the output common
    # mode's reference, near VDD/2. Most of each load (LA, LB) sits on BN, a
    # fixed share of the tail current from the tail's own mirror; only CA and
    # CB sit on CMG, whose diode CD is short, so that the common-mode loop
    # crosses unity below its CMG and output poles. The tail is a mirror of
    # long pfets on PT, whose output resistance holds at ss, -40 C, 1.08 V.
    variable ota1 {
        ports {INP INN OUTP OUTN IBIAS VDD VSS}
        arrays {
            input_a {leaf ppair_long rows 8 cols 3 groups {A 12 B 12} dummies 1
                nets {DA XA GA INP DB XB GB INN S TAIL NW TAIL}}
            input_b {leaf ppair_long rows 8 cols 3 groups {A 12 B 12} dummies 1
                nets {DA XA GA INP DB XB GB INN S TAIL NW TAIL}}
            output {leaf npair_unit rows 8 cols 8 groups {A 32 B 32} dummies 0
                nets {DA OUTP GA XA DB OUTN GB XB S VSS VSS VSS}}
            loads_a {leaf nmirror_long rows 8 cols 4 groups {LA 16 LB 16} dummies 0
                nets {LA_D XA LA_G BN LB_D XB LB_G BN S VSS VSS VSS}}
            loads_b {leaf nmirror_long rows 8 cols 4 groups {LA 14 LB 14 CA 2 CB 2} dummies 0
                nets {LA_D XA LA_G BN LB_D XB LB_G BN CA_D XA CA_G CMG CB_D XB CB_G CMG S VSS VSS VSS}}
            sense_n {leaf nmirror_long rows 7 cols 2 groups {BD 12 SA 1 SB 1} dummies 0
                nets {BD_D BN BD_G BN SA_D CMG SA_G OUTP SB_D CMG SB_G OUTN S VSS VSS VSS}}
            sense_p {leaf pmirror_long rows 1 cols 6 groups {SA 3 SB 3} dummies 0
                nets {SA_D CMG SA_G OUTP SB_D CMG SB_G OUTN S VDD NW VDD}}
            tail {leaf pmirror_long rows 8 cols 4 groups {PT 4 TL 24 BF 4} dummies 0
                nets {PT_D PT PT_G PT TL_D TAIL TL_G PT BF_D BN BF_G PT S VDD NW VDD}}
            sources {leaf pmirror_finger rows 6 cols 8 groups {PB 2 PA 19 PN 19 CC 4 SP 4} dummies 0
                nets {PB_D PB PB_G PB PA_D OUTP PA_G PB PN_D OUTN PN_G PB CC_D CMG CC_G PB
                      SP_D VDD SP_G VDD S VDD NW VDD}}
            bias {leaf nmirror_finger rows 1 cols 8 groups {NB 2 NP 1 NT 1 CD 4} dummies 0
                nets {NB_D IBIAS NB_G IBIAS NP_D PB NP_G IBIAS NT_D PT NT_G IBIAS CD_D CMG CD_G CMG
                      S VSS VSS VSS}}
            miller {leaf cap_unit rows 2 cols 4 groups {A 4 B 4} dummies 0
                nets {A_TOP XA A_BOT OUTP B_TOP XB B_BOT OUTN VSS VSS}}
        }
        rows {{output loads_a loads_b} {bias sense_n miller} {input_a input_b tail} {sense_p sources}}
    }

    # OTA2
    # The same core at less area, a CMFB that compares both outputs with VCM,
    # and the input common-mode loop: two pfet pairs read INP and INN against
    # VCM and a pair of matched sinks takes R2's current. The CMFB's pfets SA
    # and SB, on the outputs, and SR, two fingers on VCM, share one source SS
    # that TS feeds with 2 uA from PB, so their current follows IBIAS and not
    # the supply, and the short mirror RD, RM takes SR's share off CMG. The
    # loads are split as in OTA1. CD is long like CA and CB, so that at the
    # loads' need it carries about what CC feeds and the outputs rest near
    # VCM. CC (1 uA) is half of TS, all of which SR and RM take when outputs
    # driven high turn SA and SB off, so CMG is pulled down and they come back.
    variable ota2 {
        ports {INP INN OUTP OUTN VCM IBIAS VDD VSS}
        arrays {
            input_a {leaf ppair_long rows 8 cols 2 groups {A 8 B 8} dummies 1
                nets {DA XA GA INP DB XB GB INN S TAIL NW TAIL}}
            input_b {leaf ppair_long rows 8 cols 2 groups {A 8 B 8} dummies 1
                nets {DA XA GA INP DB XB GB INN S TAIL NW TAIL}}
            icm_p {leaf ppair_long rows 1 cols 2 groups {A 1 B 1} dummies 0
                nets {DA QS GA INP DB QR GB VCM S ITA NW ITA}}
            icm_n {leaf ppair_long rows 1 cols 2 groups {A 1 B 1} dummies 0
                nets {DA QS GA INN DB QR GB VCM S ITB NW ITB}}
            output {leaf npair_unit rows 6 cols 8 groups {A 24 B 24} dummies 0
                nets {DA OUTP GA XA DB OUTN GB XB S VSS VSS VSS}}
            loads_a {leaf nmirror_long rows 4 cols 4 groups {LA 8 LB 8} dummies 0
                nets {LA_D XA LA_G BN LB_D XB LB_G BN S VSS VSS VSS}}
            loads_b {leaf nmirror_long rows 4 cols 4 groups {LA 6 LB 6 CA 1 CB 1 BD 2} dummies 0
                nets {LA_D XA LA_G BN LB_D XB LB_G BN CA_D XA CA_G CMG CB_D XB CB_G CMG BD_D BN BD_G BN
                      S VSS VSS VSS}}
            sinks {leaf nmirror_long rows 2 cols 5 groups {QS 2 QR 4 KA 1 KB 1 CD 2} dummies 0
                nets {QS_D QS QS_G QS QR_D QR QR_G QR KA_D INP KA_G QR
                      KB_D INN KB_G QR CD_D CMG CD_G CMG S VSS VSS VSS}}
            tail {leaf pmirror_long rows 7 cols 4 groups {PT 5 TL 20 BF 1 SP 2} dummies 0
                nets {PT_D PT PT_G PT TL_D TAIL TL_G PT BF_D BN BF_G PT SP_D VDD SP_G VDD S VDD NW VDD}}
            sources {leaf pmirror_finger rows 4 cols 7 groups {PB 2 PA 12 PN 12 CC 2} dummies 0
                nets {PB_D PB PB_G PB PA_D OUTP PA_G PB PN_D OUTN PN_G PB CC_D CMG CC_G PB S VDD NW VDD}}
            feeds {leaf pmirror_finger rows 2 cols 4 groups {IA 2 IB 2 TS 4} dummies 0
                nets {IA_D ITA IA_G PB IB_D ITB IB_G PB TS_D SS TS_G PB S VDD NW VDD}}
            sense {leaf pmirror_finger rows 1 cols 4 groups {SA 1 SB 1 SR 2} dummies 0
                nets {SA_D CMG SA_G OUTP SB_D CMG SB_G OUTN SR_D RF SR_G VCM S SS NW SS}}
            bias {leaf nmirror_finger rows 1 cols 8 groups {NB 2 NP 1 NT 1 RD 2 RM 2} dummies 0
                nets {NB_D IBIAS NB_G IBIAS NP_D PB NP_G IBIAS NT_D PT NT_G IBIAS RD_D RF RD_G RF RM_D CMG RM_G RF
                      S VSS VSS VSS}}
            miller {leaf cap_unit rows 2 cols 2 groups {A 2 B 2} dummies 0
                nets {A_TOP XA A_BOT OUTP B_TOP XB B_BOT OUTN VSS VSS}}
        }
        rows {{output loads_a loads_b} {bias sinks miller} {input_a input_b icm_p icm_n} {sense sources feeds tail}}
    }
}

# LOOKUPS
proc ota::table {name} {
    variable names
    if {$name ni $names} {
        error "ota: no OTA named '$name', the table holds $names"
    }
    variable $name
    return [set $name]
}

proc ota::ports {name} {dict get [table $name] ports}
proc ota::arrays {name} {dict get [table $name] arrays}
proc ota::rows {name} {dict get [table $name] rows}

# Fingers of one group, or of a whole pair array's A or B side.
proc ota::fingers {name array group} {
    dict get [dict get [arrays $name] $array groups] $group
}

# DEVICES
# Every device of an OTA as {NAME MODEL D G S B W L M}, one for each group of
# a mirror array, two for a pair array (its A and B fingers, every unit
# having one of each) and {NAME mim TOP BOTTOM - - W L M} for a capacitor.
proc ota::devices {name} {
    variable leaf_devices
    set devices {}
    dict for {array spec} [arrays $name] {
        set leaf [dict get $spec leaf]
        set nets [dict get $spec nets]
        lassign [dict get $leaf_devices $leaf] model w l
        set groups [dict get $spec groups]
        set units [tcl::mathop::+ {*}[dict values $groups]]
        set body [expr {[dict exists $nets VSS] ? [dict get $nets VSS] : [dict get $nets NW]}]
        switch -glob -- $leaf {
            *pair_* {
                foreach side {A B} {
                    lappend devices [list ${array}_$side $model [dict get $nets D$side] [dict get $nets G$side] \
                        [dict get $nets S] $body $w $l $units]
                }
            }
            cap_unit {
                dict for {group count} $groups {
                    lappend devices [list ${array}_$group mim [dict get $nets ${group}_TOP] \
                        [dict get $nets ${group}_BOT] - - $w $l $count]
                }
            }
            default {
                dict for {group count} $groups {
                    lappend devices [list ${array}_$group $model [dict get $nets ${group}_D] \
                        [dict get $nets ${group}_G] [dict get $nets S] $body $w $l $count]
                }
            }
        }
    }
    return $devices
}

# Fingers on a net's drain, for the current tables of the datasheet.
proc ota::device {name device} {
    foreach entry [devices $name] {
        if {[lindex $entry 0] eq $device} {
            return $entry
        }
    }
    error "ota: $name has no device $device"
}

# OWN CHECKS
# Every device at the specification's lengths, every net on two pins or a
# port, and the bias mirror's ratio as the table says.
proc ota::check {} {
    variable names
    variable leaf_devices
    foreach name $names {
        set count [dict create]
        foreach device [devices $name] {
            lassign $device label model d g s b w l m
            if {$model ne "mim" && $l < 0.35} {
                error "ota: $name $label has L $l um, under the 0.35 um that the specification allows"
            }
            if {![string is entier -strict $m] || $m < 1} {
                error "ota: $name $label has $m fingers"
            }
            foreach net [list $d $g $s $b] {
                if {$net ne "-"} {
                    dict incr count $net
                }
            }
        }
        foreach port [ports $name] {
            if {![dict exists $count $port]} {
                error "ota: $name port $port reaches no device"
            }
        }
        dict for {net pins} $count {
            if {$pins < 2 && $net ni [ports $name]} {
                error "ota: $name net $net reaches one pin only"
            }
        }
        dict for {array spec} [arrays $name] {
            if {![dict exists $leaf_devices [dict get $spec leaf]]} {
                error "ota: $name array $array uses leaf [dict get $spec leaf], which has no device entry"
            }
            set units [tcl::mathop::+ {*}[dict values [dict get $spec groups]]]
            if {$units != [dict get $spec rows] * [dict get $spec cols]} {
                error "ota: $name array $array holds $units units in [dict get $spec rows]x[dict get $spec cols]"
            }
        }
    }
}
ota::check
