# Builds the CI list of arrays into build/, or with MOCRA_ARRAYS=all in the
# environment every size of every leaf into build/all/. Every view that it
# writes is removed first, so that a cell it fails to build leaves none behind.
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require mocra

# Two groups in centroid order from two units up, the smaller one first.
proc groups_for {rows cols} {
    set total [expr {$rows * $cols}]
    if {$total == 1} {
        return {}
    }
    list A [expr {$total / 2}] B [expr {$total - $total / 2}]
}

proc build_all {} {
    global env
    set leaves {res_unit cap_unit npair_unit ppair_unit nmirror_finger pmirror_finger}
    set long_leaves {ppair_long nmirror_long pmirror_long}
    set calls {}
    if {[info exists env(MOCRA_ARRAYS)] && $env(MOCRA_ARRAYS) eq "all"} {
        set out build/all
        for {set rows 1} {$rows <= 8} {incr rows} {
            for {set cols 1} {$cols <= 8} {incr cols} {
                foreach leaf [concat $leaves $long_leaves] {
                    # A long-channel array past 4 rows by 5 columns has devices more
                    # than 15 um from the ring, its only tap, and fails LU.2 or LU.3.
                    if {$leaf in $long_leaves && $rows > 4 && $cols > 5} continue
                    lappend calls [list $leaf -rows $rows -cols $cols -groups [groups_for $rows $cols]]
                }
                lappend calls [list res_unit -rows $rows -cols $cols -groups [groups_for $rows $cols] \
                    -connect parallel -name res_par_r${rows}c$cols]
            }
        }
    } else {
        set out build
        foreach size {{1 1} {2 2} {3 3} {8 8} {1 8} {8 1} {3 5}} {
            lassign $size rows cols
            foreach leaf $leaves {
                set call [list $leaf -rows $rows -cols $cols -groups [groups_for $rows $cols]]
                if {$leaf eq "res_unit" && $size eq {3 5}} {
                    lappend call -connect parallel
                }
                lappend calls $call
            }
        }
        # long-channel leaves, at three sizes
        foreach leaf $long_leaves {
            foreach size {{1 1} {2 2} {3 5}} {
                lassign $size rows cols
                lappend calls [list $leaf -rows $rows -cols $cols -groups [groups_for $rows $cols]]
            }
        }
        lappend calls {ndummy} {pdummy}

        # one ring of dummies, and shielded nets
        foreach leaf [concat $leaves $long_leaves] {
            lappend calls [list $leaf -rows 2 -cols 2 -groups {A B} -dummies 1]
        }
        lappend calls {cap_unit -rows 2 -cols 2 -groups {A B} -shield {A_TOP B_TOP} -name cap_shield_r2c2}
        lappend calls {npair_unit -rows 3 -cols 3 -groups {A 4 B 5} -dummies 1 -shield {DA DB} -name npair_shield_r3c3d1}
        lappend calls {res_unit -rows 2 -cols 4 -groups {A B} -connect parallel -dummies 1 -shield {A_A B_A} -name res_shield_r2c4d1}

        # one group each, for the tile benches
        lappend calls {res_unit -rows 8 -cols 8 -connect series -name res_string_r8c8}
        lappend calls {cap_unit -rows 8 -cols 8 -name cap_plate_r8c8}

        # wide resistor unit
        lappend calls {res_unit_wide -name res_wide_r1c1}
        lappend calls {res_unit_wide -rows 2 -cols 2 -groups {A B} -name res_wide_r2c2}
    }

    foreach kind {mag gds spice place bank_cells arrays} {
        file delete -force [file join $out $kind]
    }

    set code 0
    foreach call $calls {
        if {[catch {mocra::tile {*}$call -out $out} message]} {
            puts stderr "build: $call: $message"
            set code 1
        } else {
            puts "build: [dict get $message name]"
        }
    }
    # The four trim banks of one side, from design/banks.tcl.
    if {![info exists env(MOCRA_ARRAYS)] || $env(MOCRA_ARRAYS) ne "all"} {
        uplevel #0 [list source [file join $mocra::root design banks.tcl]]
        foreach name [banks::names] {
            if {[catch {mocra::bank $name [banks::width $name] [banks::switch_w $name] $banks::switch_l \
                    [banks::parts $name] -out $out} message]} {
                puts stderr "build: $name: $message"
                set code 1
            } else {
                puts "build: $name, [banks::devices $name] resistor devices"
            }
        }
        foreach cap {c1 c2} {
            banks::cap_units $cap
        }
        foreach name [banks::cap_names] {
            lassign [banks::cap_row $name] cap rows cols units
            if {[catch {mocra::tile cap_unit -rows $rows -cols $cols -groups [list P $units N $units] \
                    -order centroid -name $name -out $out} message]} {
                puts stderr "build: $name: $message"
                set code 1
            } else {
                puts "build: $name, $units units of [string toupper $cap] a side"
            }
        }

        # The two OTAs, each built by mocra::block from design/ota.tcl.
        uplevel #0 [list source [file join $mocra::root design ota.tcl]]
        foreach name $ota::names {
            if {[catch {mocra::block $name -arrays [ota::arrays $name] -rows [ota::rows $name] \
                    -ports [ota::ports $name] -out $out} message]} {
                puts stderr "build: $name: $message"
                set code 1
            } else {
                puts "build: $name, [dict size [ota::arrays $name]] arrays"
            }
        }
    }
    return $code
}

# A call that fails is reported and the others still run; any other error,
# such as a design table that refuses its values, stops the build.
if {[catch build_all code]} {
    puts stderr "build: error: [lindex [split $code \n] 0]"
    exit 1
}
if {$code} {
    puts stderr "build: failed"
    exit 1
}
quit -noprompt
