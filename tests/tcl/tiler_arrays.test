package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]

# Cells are listed by index, row * cols + col, from the bottom-left.
proc centroid {spec rows cols} {
    set groups [mocra::parse_groups $spec [expr {$rows * $cols}]]
    mocra::order_cells centroid $groups $rows $cols
}

# residual in pitches rounded to 1e-6, for exact comparison
proc rounded {residual} {
    set result {}
    dict for {name offset} $residual {
        lappend result $name [lmap value $offset {format %.6f $value}]
    }
    return $result
}

# PLACEMENT AND RESIDUAL
test centroid-1-7-in-2x4 "a 1:7 mirror in 2x4 puts A next to the centre, half a pitch off in both axes" -body {
    set cells [centroid {A 1 B 7} 2 4]
    list $cells [rounded [mocra::residual $cells 2 4]] [rounded [mocra::least_residual {A 1 B 7} 2 4]]
} -result {{B B B B B B A B} {A {0.500000 0.500000} B {-0.071429 -0.071429}} {A {0.500000 0.500000} B {0.071429 0.071429}}}

test centroid-4-5-in-3x3 "a 4:5 split of 3x3 is exact" -body {
    set cells [centroid {A 4 B 5} 3 3]
    list $cells [rounded [mocra::residual $cells 3 3]] [mocra::centroid_misses $cells 3 3]
} -result {{B A B A B A B A B} {A {0.000000 0.000000} B {0.000000 0.000000}} {}}

test centroid-7-7-in-2x7 "7:7 in 2x7 cannot split a group evenly between the rows, so each sits 1/14 of a row off" -body {
    set cells [centroid {A 7 B 7} 2 7]
    list $cells [rounded [mocra::residual $cells 2 7]] [rounded [mocra::least_residual {A 7 B 7} 2 7]]
} -result {{A B A A B A B B A B B A B A} {A {0.000000 -0.071429} B {0.000000 0.071429}} {A {0.000000 0.071429} B {0.000000 0.071429}}}

test centroid-1-1-in-1x2 "1:1 in 1x2 leaves each unit half a pitch off" -body {
    set cells [centroid {A 1 B 1} 1 2]
    list $cells [rounded [mocra::residual $cells 1 2]] [mocra::centroid_misses $cells 1 2]
} -result {{A B} {A {-0.500000 0.000000} B {0.500000 0.000000}} {}}

test centroid-both-orders "A 3 B 5 and A 5 B 3 give the same pattern with the groups swapped, equally good" -body {
    set first [centroid {A 3 B 5} 2 4]
    set second [centroid {A 5 B 3} 2 4]
    set swapped [lmap name $second {expr {$name eq "A" ? "B" : "A"}}]
    list [expr {$first eq $swapped}] \
        [dict get [rounded [mocra::residual $first 2 4]] A] [dict get [rounded [mocra::residual $second 2 4]] B] \
        [mocra::centroid_misses $first 2 4] [mocra::centroid_misses $second 2 4]
} -result {1 {0.166667 0.166667} {0.166667 0.166667} {} {}}

test centroid-swapped-pair "a hand-written 4:5 placement with one pair swapped misses the least residual" -body {
    set cells {B A B A B A B A B}
    lset cells 0 A
    lset cells 1 B
    mocra::centroid_misses $cells 3 3
} -result {A {-0.25 0.0 0.0 0.0} B {0.2 0.0 0.0 0.0}}

test centroid-miss-in-either-group "a miss is named for whichever group makes it, in either order of the groups" -body {
    # 2:2 in 1x4, with B off centre in the first and A in the second
    list [mocra::centroid_misses {A B B A} 1 4] [mocra::centroid_misses {B A A B} 1 4] \
        [mocra::centroid_misses {A A B B} 1 4] [mocra::centroid_misses {B B A A} 1 4]
} -result {{} {} {A {-1.0 0.0 0.0 0.0} B {1.0 0.0 0.0 0.0}} {A {1.0 0.0 0.0 0.0} B {-1.0 0.0 0.0 0.0}}}

test centroid-every-ci-shape "every two-group split of the CI sizes and of 8x8 reaches its least residual" -body {
    set misses {}
    foreach {rows cols} {2 2 3 3 8 8 1 8 8 1 3 5 2 7 5 5 7 8} {
        set total [expr {$rows * $cols}]
        for {set a 1} {$a < $total} {incr a} {
            set cells [centroid [list A $a B [expr {$total - $a}]] $rows $cols]
            if {[llength [mocra::centroid_misses $cells $rows $cols]] > 0} {
                lappend misses "${rows}x$cols A $a"
            }
        }
    }
    set misses
} -result {}

test centroid-three-odd "three groups of odd count are refused for centroid order" -body {
    centroid {A 1 B 1 C 1} 1 3
} -returnCodes error -result {mocra::tile: -order centroid takes at most two groups of odd count, not 3 (A, B, C)}

test centroid-three-even "three groups of even count sit exactly on the centre" -body {
    set cells [centroid {A 2 B 2 C 2} 2 3]
    list [mocra::centroid_misses $cells 2 3] [rounded [mocra::residual $cells 2 3]]
} -result {{} {A {0.000000 0.000000} B {0.000000 0.000000} C {0.000000 0.000000}}}

test order-row "row order fills the rows group after group" -body {
    mocra::order_cells row {A 3 B 5} 2 4
} -result {A A A B B B B B}

test order-interleave "interleave order spreads the groups along a serpentine walk" -body {
    mocra::order_cells interleave {A 4 B 4} 2 4
} -result {A B A B B A B A}

# LEFT EDGE
test left-edge-orders "the left-edge packing gives the same columns whatever the input order" -body {
    list [mocra::left_edge {{a 0 10} {b 5 15} {c 11 20}}] [mocra::left_edge {{c 11 20} {b 5 15} {a 0 10}}]
} -result {{a 0 b 1 c 0} {a 0 b 1 c 0}}

test left-edge-touch "intervals that touch take separate columns" -body {
    mocra::left_edge {{a 0 10} {b 10 20}}
} -result {a 0 b 1}

# ARRAYS OF EACH LEAF
set two_group_ports {
    res_unit {A_A A_B B_A B_B VSS}
    cap_unit {A_TOP A_BOT B_TOP B_BOT VSS}
    npair_unit {DA GA DB GB S VSS}
    ppair_unit {DA GA DB GB S NW}
    nmirror_finger {A_D A_G B_D B_G S VSS}
    pmirror_finger {A_D A_G B_D B_G S NW}
    ppair_long {DA GA DB GB S NW}
    nmirror_long {A_D A_G B_D B_G S VSS}
    pmirror_long {A_D A_G B_D B_G S NW}
}
foreach {rows cols} {2 3 1 4} {
    dict for {leaf ports} $two_group_ports {
        set result [mocra::tile $leaf -rows $rows -cols $cols -groups {A B} -out $::mocra_out]
        set name [dict get $result name]
        set results($leaf) $result

        test $name-ports "the emitted ports of a two-group array of $leaf are named by group" -body {
            subckt_ports [dict get $result netlist] $name
        } -result $ports

        test $name-labels "every emitted port is labelled once on metal in the top cell" -body {
            set labels [mag_labels [file join $::mocra_out mag $name.mag]]
            set wrong {}
            foreach port $ports {
                set found [lsearch -all -index 0 $labels $port]
                if {[llength $found] != 1 || ![string match metal* [lindex $labels [lindex $found 0] 1]]} {
                    lappend wrong $port
                }
            }
            set wrong
        } -result {}

        test $name-residual "each group's residual in um has the size of its least" -body {
            set wrong {}
            dict for {group offset} [dict get $result residual] {
                if {[lmap value $offset {format %.3f [expr {abs($value)}]}] ne [dict get $result least $group]} {
                    lappend wrong $group
                }
            }
            set wrong
        } -result {}

        test $name-ring "the ring closes around the array in whole edge pieces" -body {
            set ring [dict get $result ring]
            lassign [dict get $result size] width height
            set band [dict get $ring band]
            set inner_x [expr {$width - 2 * $band}]
            set inner_y [expr {$height - 2 * $band}]
            set edges [expr {2 * ($inner_x + $inner_y) / 1000}]
            set corners [llength [lsearch -all -index 0 [dict get $ring pieces] *_corner]]
            list [expr {$inner_x % 1000}] [expr {$inner_y % 1000}] $corners \
                [expr {[llength [dict get $ring pieces]] - $corners == $edges}]
        } -result {0 0 4 1}

        test $name-units "the netlist has one instance per unit" -body {
            set circuits [subckts [dict get $result netlist]]
            llength [dict get $circuits $name instances]
        } -result [expr {$rows * $cols}]
    }
}

test npair-mirrored "the second group of a pair is mirrored, so its A device sits on the right" -body {
    lsort -unique [lmap unit [dict get $results(npair_unit) placement] {
        list [dict get $unit group] [dict get $unit orient]
    }]
} -result {{A 0} {B h}}

test ppair-long-mirrored "the long pair mirrors its second group as the short pair does" -body {
    lsort -unique [lmap unit [dict get $results(ppair_long) placement] {
        list [dict get $unit group] [dict get $unit orient]
    }]
} -result {{A 0} {B h}}

test res-series-chain "a series group chains its units head to head from A to B" -body {
    set result [mocra::tile res_unit -rows 2 -cols 2 -out $::mocra_out -name res_chain]
    lmap unit [dict get $result placement] {lrange [dict get $unit nets] 0 1}
} -result {{A s1} {s2 s1} {B s3} {s2 s3}}

test res-parallel "a parallel group puts every unit between its two nets" -body {
    set result [mocra::tile res_unit -rows 2 -cols 2 -groups {P 2 Q 2} -connect parallel \
        -out $::mocra_out -name res_para]
    lsort -unique [lmap unit [dict get $result placement] {lrange [dict get $unit nets] 0 1}]
} -result {{P_A P_B} {Q_A Q_B}}

test grid-every-size "cell sizes and unit corners lie on the 5 nm grid" -body {
    set bad {}
    foreach leaf [dict keys $two_group_ports] {
        foreach value [concat [dict get $results($leaf) size] \
            {*}[lmap unit [dict get $results($leaf) placement] {list [dict get $unit x] [dict get $unit y]}]] {
            if {![on_grid $value]} {lappend bad $leaf $value}
        }
    }
    set bad
} -result {}

# DUMMIES
set dummy_leaves {
    res_unit res_unit VSS
    cap_unit cap_unit VSS
    npair_unit ndummy VSS
    ppair_unit pdummy NW
    nmirror_finger ndummy VSS
    pmirror_finger pdummy NW
    ppair_long pdummy NW
    nmirror_long ndummy VSS
    pmirror_long pdummy NW
}
foreach {leaf dummy ring_net} $dummy_leaves {
    set result [mocra::tile $leaf -rows 2 -cols 2 -groups {A B} -dummies 1 -out $::mocra_out]
    set name [dict get $result name]

    test $name-dummies "one ring of $dummy dummies around the 2x2 active units, every terminal on $ring_net" -body {
        set dummies [lmap unit [dict get $result placement] {
            if {![dict exists $unit dummy]} continue
            list [dict get $unit leaf] [lsort -unique [dict get $unit nets]]
        }]
        list $name [llength [dict get $result placement]] [lsort -unique $dummies] [llength $dummies]
    } -result [list [string map {_unit "" _finger ""} $leaf]_r2c2d1 16 [list [list $dummy $ring_net]] 12]

    test $name-dummies-netlist "the dummies are instances of the emitted netlist" -body {
        set circuits [subckts [dict get $result netlist]]
        set instances [dict get $circuits $name instances]
        list [llength $instances] [llength [lsearch -all -index end $instances $dummy]]
    } -result [list 16 [expr {$dummy eq $leaf ? 16 : 12}]]

    test $name-dummies-place "the placement file names the dummies and their pins" -body {
        set text [read_text [dict get $result place]]
        list [regexp -line "^dummies 1 $dummy\$" $text] [regexp -line "^pin $dummy " $text] \
            [llength [regexp -all -inline -line {^unit .*$} $text]]
    } -result {1 1 4}
}

test dummies-residual "with dummies the active units still sit at their least residual" -body {
    set ringed [mocra::tile nmirror_finger -rows 2 -cols 4 -groups {A 1 B 7} -dummies 2 -out $::mocra_out]
    lassign [dict get $ringed pitch] pitch_x pitch_y
    expr {[dict get $ringed residual A] eq [list [mocra::um [expr {$pitch_x / 2}]] [mocra::um [expr {$pitch_y / 2}]]]}
} -result 1

# SHIELDS
test shield-cap "a shielded top plate runs between two shield tracks on its own metal, one pitch either side" -body {
    set result [mocra::tile cap_unit -rows 2 -cols 2 -groups {A B} -shield {A_TOP} -out $::mocra_out -name cap_shielded]
    set wrong {}
    foreach track [dict get $result shielded A_TOP] {
        lassign $track layer low y high
        if {$layer ne "metal4" || abs($y - $low) != 1500 || abs($high - $y) != 1500 || ($y - $low) * ($high - $y) <= 0} {
            lappend wrong $track
        }
    }
    list [llength [dict get $result shielded A_TOP]] $wrong [dict keys [dict get $result shielded]]
} -result {2 {} A_TOP}

test shield-netlist "the emitted netlist names the shielded net and the shields' net" -body {
    regexp -line {^\* A_TOP runs between shields on VSS$} [read_text [file join $::mocra_out spice cap_shielded.spice]]
} -result 1

test shield-pair "shielded pair drains with dummies get three columns each in every channel" -body {
    set result [mocra::tile npair_unit -rows 3 -cols 3 -groups {A 4 B 5} -dummies 1 -shield {DA DB} \
        -out $::mocra_out -name npair_shielded]
    lmap net {DA DB} {
        set steps [lsort -unique [lmap track [dict get $result shielded $net] {
            lassign $track layer low y high
            list $layer [expr {abs($y - $low)}] [expr {abs($high - $y)}] [expr {($y - $low) * ($high - $y) > 0}]
        }]]
    }
} -result {{{metal3 640 640 1}} {{metal3 640 640 1}}}

# ERRORS
proc refused {args} {
    set out [file join $::mocra_out refused]
    file delete -force $out
    set code [catch {mocra::tile {*}$args -out $out} message]
    list $code $message [file exists $out]
}

test groups-short "counts that do not fill the array are refused" -body {
    refused nmirror_finger -rows 2 -cols 4 -groups {A 1 B 6}
} -result {1 {mocra::tile: -groups: the counts A 1 B 6 hold 7 units, the array holds 8} 0}

test groups-over "counts that overfill the array are refused" -body {
    refused nmirror_finger -rows 2 -cols 4 -groups {A 1 B 8}
} -result {1 {mocra::tile: -groups: the counts A 1 B 8 hold 9 units, the array holds 8} 0}

test groups-uneven "groups without counts that cannot share the units equally are refused" -body {
    refused res_unit -rows 3 -cols 3 -groups {A B}
} -result {1 {mocra::tile: -groups: 2 groups cannot share 9 units equally, give their counts} 0}

test groups-mixed "counts for some groups only are refused" -body {
    refused res_unit -rows 2 -cols 2 -groups {A 1 B}
} -result {1 {mocra::tile: -groups: give a count for every group or for none} 0}

test groups-name "a group name that is no plain word is refused" -body {
    refused res_unit -rows 2 -cols 2 -groups {A x-1}
} -result {1 {mocra::tile: -groups: 'x-1' is not a group name, which is a letter followed by letters or digits} 0}

test groups-twice "a group given twice is refused" -body {
    refused res_unit -rows 2 -cols 2 -groups {A 2 A 2}
} -result {1 {mocra::tile: -groups: group A is given twice} 0}

test groups-zero "a count of zero is refused" -body {
    refused res_unit -rows 2 -cols 2 -groups {A 0 B 4}
} -result {1 {mocra::tile: -groups: the count of group A must be a plain decimal integer of at least 1, not '0'} 0}

test groups-pair-three "a pair leaf takes two groups at most" -body {
    refused npair_unit -rows 1 -cols 3 -groups {A B C}
} -result {1 {mocra::tile: -groups: leaf npair_unit takes at most 2 groups, not 3} 0}

test order-unknown "an unknown order is refused" -body {
    refused res_unit -rows 2 -cols 2 -groups {A B} -order spiral
} -result {1 {mocra::tile: unknown order 'spiral', known orders are centroid interleave row} 0}

test connect-unknown "an unknown connection is refused" -body {
    refused res_unit -rows 2 -cols 2 -connect star
} -result {1 {mocra::tile: -connect must be series or parallel, not 'star'} 0}

test connect-not-res "-connect is refused for a leaf other than res_unit" -body {
    refused cap_unit -rows 2 -cols 2 -connect series
} -result {1 {mocra::tile: -connect applies to res_unit only, not to cap_unit} 0}

test ring-unsuited "a ring that does not suit the leaf is refused at any size" -body {
    refused ppair_unit -rows 2 -cols 2 -groups {A B} -ring ptap
} -result {1 {mocra::tile: -ring ptap does not suit leaf ppair_unit, which needs a ntap ring} 0}

test dummies-range "more than three dummy rings are refused" -body {
    refused res_unit -rows 2 -cols 2 -dummies 4
} -result {1 {mocra::tile: -dummies must be an integer from 0 to 3, not '4'} 0}

test dummies-word "a dummy count that is no plain integer is refused" -body {
    refused res_unit -rows 2 -cols 2 -dummies one
} -result {1 {mocra::tile: -dummies must be an integer from 0 to 3, not 'one'} 0}

test dummies-no-ring "dummies without a ring are refused" -body {
    refused res_unit -rows 2 -cols 2 -dummies 1 -ring none
} -result {1 {mocra::tile: -dummies and -shield need a ring, whose net they are tied to} 0}

test shield-unknown "a shield on a net the array does not have is refused" -body {
    refused cap_unit -rows 2 -cols 2 -groups {A B} -shield {C_TOP}
} -result {1 {mocra::tile: -shield: C_TOP is no strapped net of this array} 0}

test shield-lone-pin "a shield on a net of one pin, which has no strap, is refused" -body {
    refused nmirror_finger -rows 2 -cols 4 -groups {A 1 B 7} -shield {A_D}
} -result {1 {mocra::tile: -shield: A_D is no strapped net of this array} 0}

test shield-ring-net "a shield on the ring's own net is refused" -body {
    refused res_unit -rows 2 -cols 2 -dummies 1 -shield {VSS}
} -result {1 {mocra::tile: -shield: VSS is the ring's net, which the shields are tied to} 0}

test kit-missing "a PDK_ROOT without the kit is refused and leaves no file" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::mocra_out nokit]
    file mkdir $::env(PDK_ROOT)
    set outcome [refused res_unit -rows 2 -cols 2]
    set ::env(PDK_ROOT) $saved
    set outcome
} -match glob -result {1 {mocra: kit 'sky130A' is not installed under */nokit} 0}

cleanupTests
