package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]

# A five-transistor OTA with a cap on each output: the input pair with one
# ring of dummies, its load mirror below, its tail mirror beside it and the
# caps above.
set ota_arrays {
    inpair {leaf ppair_unit rows 2 cols 2 groups {A 2 B 2} dummies 1
            nets {DA X GA INP DB Y GB INN S TAIL NW TAIL}}
    nmos {leaf nmirror_finger rows 1 cols 2 groups {A 1 B 1}
          nets {A_D X A_G X B_D Y B_G X S VSS VSS VSS}}
    pmos {leaf pmirror_finger rows 1 cols 2 groups {A 1 B 1}
          nets {A_D TAIL A_G PB B_D PB B_G PB S VDD NW VDD}}
    miller {leaf cap_unit rows 1 cols 2 groups {A 1 B 1}
            nets {A_TOP Y A_BOT VSS B_TOP X B_BOT VSS VSS VSS}}
}
set ota_rows {{nmos} {inpair pmos} {miller}}
set ota_ports {INP INN Y PB VDD VSS}

# Labels of a .mag file that are ports, as {NAME LAYER}.
proc port_labels {path} {
    set found {}
    set lines [split [read_text $path] \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^rlabel (\S+) .* (\S+)$} $line - layer name] && [string match "port *" $next]} {
            lappend found [list $name $layer]
        }
    }
    return $found
}

# The net on each port of an array instance in the block's netlist.
proc instance_nets {circuits block instance} {
    foreach line [split [read_text [file join $::mocra_out spice $block.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "X$instance"} {
            set cell [lindex $words end]
            set result {}
            foreach port [dict get $circuits $cell ports] net [lrange $words 1 end-1] {
                dict set result $port $net
            }
            return $result
        }
    }
    error "no instance X$instance in $block"
}

# BUILD
set built [mocra::block blocktest -arrays $ota_arrays -rows $ota_rows -ports $ota_ports -out $::mocra_out]

test block-views "the block and each of its arrays are written" -body {
    set missing {}
    foreach kind {mag gds spice place} {
        if {![file exists [file join $::mocra_out $kind blocktest.$kind]]} {
            lappend missing $kind
        }
        foreach instance {inpair nmos pmos miller} {
            if {![file exists [file join $::mocra_out arrays $kind blocktest_$instance.$kind]]} {
                lappend missing $instance/$kind
            }
        }
    }
    list $missing [glob -nocomplain -directory $::mocra_out .stage_*]
} -result {{} {}}

test block-ports-labelled "every pin is labelled once, on metal, as a port of the top cell, and no other net is" -body {
    set labels [port_labels [file join $::mocra_out mag blocktest.mag]]
    set wrong {}
    foreach port $ota_ports {
        set found [lsearch -all -index 0 $labels $port]
        if {[llength $found] != 1 || ![string match metal* [lindex $labels [lindex $found 0] 1]]} {
            lappend wrong $port
        }
    }
    list $wrong [llength [mag_labels [file join $::mocra_out mag blocktest.mag]]] [dict get $built labelled]
} -result [list {} 6 $ota_ports]

test block-gds-whole "the block's GDS holds its arrays and their leaves" -body {
    set handle [open [file join $::mocra_out gds blocktest.gds] rb]
    set data [read $handle]
    close $handle
    lmap cell {blocktest blocktest_inpair blocktest_miller ppair_unit pdummy cap_unit ntap_edge ptap_corner} {
        expr {[string first $cell $data] >= 0}
    }
} -result {1 1 1 1 1 1 1 1}

test block-uses "the block's .mag finds its arrays where they were moved to" -body {
    set folders {}
    foreach line [split [read_text [file join $::mocra_out mag blocktest.mag]] \n] {
        if {[regexp {^use (blocktest_\S+) +\S+ (\S+)$} $line - cell folder]} {
            lappend folders [expr {[file exists [file join $folder $cell.mag]] && [file tail $folder] eq "mag"}]
        }
    }
    set folders
} -result {1 1 1 1}

test block-placement "the arrays lie apart, on the grid, inside the block" -body {
    lassign [dict get $built size] width height
    set sizes [dict create]
    foreach line [split [read_text [dict get $built place]] \n] {
        if {[regexp {^array (\S+) \S+ \S+ \S+ (\S+) (\S+)$} $line - instance w h]} {
            dict set sizes $instance [list [expr {round($w * 1000)}] [expr {round($h * 1000)}]]
        }
    }
    set boxes {}
    set wrong {}
    dict for {instance origin} [dict get $built origins] {
        lassign $origin x y
        lassign [dict get $sizes $instance] w h
        set x1 [expr {$x + $w}]
        set y1 [expr {$y + $h}]
        if {![on_grid $x] || ![on_grid $y] || $x < 0 || $y < 0 || $x1 > $width || $y1 > $height} {
            lappend wrong $instance
        }
        foreach box $boxes {
            lassign $box other ox0 oy0 ox1 oy1
            if {$x < $ox1 && $ox0 < $x1 && $y < $oy1 && $oy0 < $y1} {
                lappend wrong $instance/$other
            }
        }
        lappend boxes [list $instance $x $y $x1 $y1]
    }
    list $wrong [expr {[dict get $built area_um2] > 0}]
} -result {{} 1}

# NETLIST
set circuits [subckts [file join $::mocra_out spice blocktest.spice]]

test block-netlist-ports "the block's netlist has its pins as ports, in order" -body {
    dict get $circuits blocktest ports
} -result $ota_ports

test block-netlist-joined "a block net joins every array port mapped to it as one net" -body {
    set inpair [instance_nets $circuits blocktest inpair]
    set nmos [instance_nets $circuits blocktest nmos]
    set miller [instance_nets $circuits blocktest miller]
    list [dict get $inpair DA] [dict get $nmos A_D] [dict get $nmos A_G] [dict get $nmos B_G] [dict get $miller B_TOP] \
        [dict get $inpair S] [dict get $inpair NW]
} -result {X X X X X TAIL TAIL}

test block-netlist-arrays "the array subcircuits and their leaves are copied in once each" -body {
    lsort [dict keys $circuits]
} -result [lsort {blocktest blocktest_inpair blocktest_nmos blocktest_pmos blocktest_miller
    ppair_unit pdummy nmirror_finger pmirror_finger cap_unit}]

test block-netlist-internal "nets that are not pins stay inside" -body {
    lmap net {X TAIL} {expr {$net in [dict get $circuits blocktest ports]}}
} -result {0 0}

test block-again "a block may be built again over its own views" -body {
    dict get [mocra::block blocktest -arrays $ota_arrays -rows $ota_rows -ports $ota_ports -out $::mocra_out] name
} -result blocktest

# CHANNEL ORDER
# Drops are {NET CHANNEL PART X}, in nm; a line and a space are 640 nm.
test block-order-facing "a net whose drop comes up under another's drop from above takes the lower track" -body {
    set drops {{X 1 lower 1000} {Y 1 upper 1500} {Z 1 upper 3000}}
    set order [mocra::channel_order $drops 1 {} 640 320]
    list $order [mocra::ordered_left_edge {{{X all} 0 2000} {{Y all} 0 2000} {{Z all} 2500 3500}} $order]
} -result {{{Y all} {{X all} 1}} {{X all} 0 {Z all} 0 {Y all} 1}}

test block-order-merge "one net's drops from both sides share a track only where their vias overlap" -body {
    list [mocra::order_cycle [mocra::channel_order {{X 1 lower 1000} {X 1 upper 1320}} 1 {} 640 320]] \
        [mocra::order_cycle [mocra::channel_order {{X 1 lower 1000} {X 1 upper 1340}} 1 {} 640 320]] \
        [mocra::channel_order {{X 1 lower 1000} {X 1 upper 1340}} 1 X 640 320]
} -result {{} X {{X upper} {{X lower} 1}}}

test block-order-cycle "two nets that each come up under the other form a cycle" -body {
    mocra::order_cycle [mocra::channel_order {{X 1 lower 1000} {Y 1 upper 1400} {Y 1 lower 3000} {X 1 upper 3400}} 1 {} 640 320]
} -result {X Y}

# ERRORS
# Each call is refused before anything is written into a fresh folder.
proc block_refused {name arrays rows ports} {
    set out [file join $::mocra_out refused]
    file delete -force $out
    set code [catch {mocra::block $name -arrays $arrays -rows $rows -ports $ports -out $out} message]
    list $code $message [file exists $out]
}

test block-name "a block name that is no plain cell name is refused" -body {
    block_refused 2stage $ota_arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -name '2stage' is not a plain cell name, which is a letter followed by letters, digits or _} 0}

test block-name-leaf "a block may not take the name of a leaf" -body {
    block_refused cap_unit $ota_arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -name cap_unit is a leaf or ring piece of mocra and cannot name an array} 0}

test block-out-empty "an empty -out is refused" -body {
    set before [glob -nocomplain *]
    set code [catch {mocra::block ota -arrays $ota_arrays -rows $ota_rows -ports $ota_ports -out ""} message]
    list $code $message [expr {[glob -nocomplain *] eq $before}]
} -result {1 {mocra::block: -out is empty; name the folder that receives the views} 1}

test block-option-missing "an option left out is refused" -body {
    list [catch {mocra::block ota -arrays $ota_arrays -rows $ota_rows -out [file join $::mocra_out refused]} message] $message
} -result {1 {mocra::block: option -ports is missing}}

test block-rows-unknown "an unknown instance in the rows is refused" -body {
    block_refused ota $ota_arrays {{nmos} {inpair pmos bias} {miller}} $ota_ports
} -result {1 {mocra::block: -rows: unknown instance 'bias', the instances are inpair nmos pmos miller} 0}

test block-rows-missing "an instance left out of the rows is refused" -body {
    block_refused ota $ota_arrays {{nmos} {inpair pmos}} $ota_ports
} -result {1 {mocra::block: -rows: instance miller is not placed} 0}

test block-rows-twice "an instance placed twice is refused" -body {
    block_refused ota $ota_arrays {{nmos pmos} {inpair pmos} {miller}} $ota_ports
} -result {1 {mocra::block: -rows: instance pmos is placed twice} 0}

test block-nets-missing "an array port without a block net is refused" -body {
    set arrays $ota_arrays
    dict unset arrays inpair nets NW
    block_refused ota $arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -arrays: inpair: port NW has no block net in nets} 0}

test block-nets-unknown "a net given for a port that the array does not have is refused" -body {
    set arrays $ota_arrays
    dict set arrays inpair nets DC X
    block_refused ota $arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -arrays: inpair: nets names DC, which is no port of the array, whose ports are DA GA DB GB S NW} 0}

test block-nets-case "block nets that differ only in case are refused" -body {
    set arrays $ota_arrays
    dict set arrays pmos nets A_D tail
    block_refused ota $arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -arrays: block nets TAIL and tail differ only in case, which SPICE reads as one net} 0}

test block-ports-unused "a pin that no array uses is refused" -body {
    block_refused ota $ota_arrays $ota_rows [concat $ota_ports VBIAS]
} -result {1 {mocra::block: -ports: VBIAS is no net of any array} 0}

test block-array-tile "an array that the tiler would refuse is refused with its reason" -body {
    set arrays $ota_arrays
    dict set arrays nmos rows 9
    block_refused ota $arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -arrays: nmos: mocra::tile: -rows must be an integer from 1 to 8, not '9'} 0}

test block-array-leaf "a leaf that a block cannot route is refused" -body {
    set arrays $ota_arrays
    dict set arrays miller leaf res_unit
    block_refused ota $arrays $ota_rows $ota_ports
} -result {1 {mocra::block: -arrays: miller: leaf res_unit cannot be routed in a block, only the transistor and cap leaves can} 0}

test block-over-tile "a block may not take the name of a tiled array in its folder" -body {
    set out [file join $::mocra_out over_tile]
    mocra::tile cap_unit -rows 1 -cols 2 -name ota -out $out
    set code [catch {mocra::block ota -arrays $ota_arrays -rows $ota_rows -ports $ota_ports -out $out} message]
    list $code $message
} -match glob -result {1 {mocra::block: * already holds ota from mocra::tile, and a block may not share a name with it}}

test tile-over-block "a tiled array may not take the name of a block in its folder" -body {
    list [catch {mocra::tile cap_unit -rows 1 -cols 2 -name blocktest -out $::mocra_out} message] \
        [string match "*already holds blocktest from mocra::block*" $message]
} -result {1 1}

test block-failed-late "a block that fails after its arrays are tiled leaves no view behind" -body {
    set out [file join $::mocra_out late]
    file delete -force $out
    file mkdir $out
    close [open [file join $out gds] w]
    set code [catch {mocra::block ota -arrays $ota_arrays -rows $ota_rows -ports $ota_ports -out $out} message]
    list $code [string match "mocra::block: ota was not written: *gds is not a folder" $message] \
        [lsort [glob -nocomplain -tails -directory $out *]] [glob -nocomplain -directory $out .stage_*]
} -result {1 1 gds {}}

cleanupTests
