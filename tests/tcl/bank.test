package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::mocra_root design banks.tcl]

# BANKS AS THE TABLE SAYS
foreach name [banks::names] {
    set parts [banks::parts $name]
    set result [mocra::bank $name [banks::width $name] [banks::switch_w $name] $banks::switch_l $parts \
        -out $::mocra_out]

    test $name-grid "cell size on the 0.005 um grid" -body {
        set bad {}
        foreach value [dict get $result size] {
            if {![on_grid $value]} {lappend bad $value}
        }
        set bad
    } -result {}

    test $name-ports "every port of the block schematic is labelled on metal" -body {
        set labels [mag_labels [file join $::mocra_out mag $name.mag]]
        set missing {}
        foreach port [subckt_ports [file join $::mocra_root netlist $name.spice] $name] {
            set found 0
            foreach entry $labels {
                lassign $entry label layer
                if {$label eq $port && [string match metal* $layer]} {set found 1}
            }
            if {!$found} {lappend missing $port}
        }
        set missing
    } -result {}

    test $name-devices "one device cell a part, of the table's width and length" -body {
        set wrong {}
        foreach part $parts {
            lassign $part label weight ohm length
            set path [file join $::mocra_out bank_cells ${name}_$label.mag]
            set bodies [mag_rects $path xpolyres]
            if {[llength $bodies] != 1} {
                lappend wrong "$label has [llength $bodies] bodies"
                continue
            }
            lassign [lindex $bodies 0] x0 y0 x1 y1
            set drawn_w [expr {($x1 - $x0) * 5}]
            set drawn_l [expr {($y1 - $y0) * 5}]
            if {$drawn_w != [mocra::nm [banks::width $name]] || $drawn_l != [mocra::nm $length]} {
                lappend wrong "$label is $drawn_w nm by $drawn_l nm"
            }
        }
        set wrong
    } -result {}

    test $name-switches "five switch gates, each of the table's width and of L 0.35 um" -body {
        set gates [mag_rects [file join $::mocra_out mag $name.mag] nmoslvt]
        set sizes [lsort -unique [lmap gate $gates {
            lassign $gate x0 y0 x1 y1
            list [expr {($x1 - $x0) * 5}] [expr {($y1 - $y0) * 5}]
        }]]
        list [llength $gates] $sizes
    } -result [list 5 [list [list 350 [mocra::nm [banks::switch_w $name]]]]]

    test $name-place "the placement file lists the six parts, far end first" -body {
        set labels {}
        foreach line [split [read_text [file join $::mocra_out place $name.place]] \n] {
            if {[lindex $line 0] eq "part"} {lappend labels [lindex $line 1]}
        }
        set labels
    } -result {f s16 s8 s4 s2 s1}

    test $name-gds "GDS written" -body {
        expr {[file size [file join $::mocra_out gds $name.gds]] > 0}
    } -result 1
}

# TABLE
test banks-count "six devices a bank, 24 for one side" -body {
    list [lmap name [banks::names] {banks::devices $name}] [banks::device_total]
} -result {{6 6 6 6} 24}

test banks-monotone "the table's resistance falls at every code" -body {
    set rises {}
    foreach name [banks::names] {
        for {set code 1} {$code < 32} {incr code} {
            if {[banks::code_ohm $name $code] >= [banks::code_ohm $name [expr {$code - 1}]]} {
                lappend rises "$name $code"
            }
        }
    }
    set rises
} -result {}

test banks-range "code 0 reaches 1 / p_min and code 31 1 / p_max of the nominal value, within the quantisation" -body {
    set misses {}
    foreach name [banks::names] {
        set e [banks::worst_quantisation $name]
        set value [banks::value $name]
        set high [expr {[banks::code_ohm $name 0] / $value * [banks::spread $name p_min]}]
        set low [expr {[banks::code_ohm $name 31] / $value * [banks::spread $name p_max]}]
        if {abs($high - (1 - $e)) > 0.002 || abs($low - (1 + $e)) > 0.002} {
            lappend misses "$name [format %.4f $high] [format %.4f $low]"
        }
    }
    set misses
} -result {}

test banks-closed-form "the plain series bank over 0.63 to 1.60 leaves 2.25 %" -body {
    format %.4f [lindex [banks::closed_form 0.63 1.60] 0]
} -result 0.0225

test banks-length "a device of the value that a length gives comes back to that length" -body {
    set length [banks::length_for 0.69 [banks::drawn_device_ohm 0.69 12.34]]
    expr {abs($length - 12.34) < 0.006}
} -result 1

test banks-unknown "an unknown bank is refused by name" -body {
    banks::width trim_nokit
} -returnCodes error -result "banks: no bank trim_nokit, the banks are trim_in1 trim_dac1 trim_2 trim_dac2"

# REFUSALS
test bank-five-parts "a bank without its fixed part and five segments is refused" -body {
    mocra::bank trim_short 0.69 4.0 0.35 [lrange [banks::parts trim_in1] 0 4] -out $::mocra_out
} -returnCodes error -match glob -result "*needs a fixed part and five segments*"

test bank-option "an unknown option is named" -body {
    mocra::bank trim_other 0.69 4.0 0.35 [banks::parts trim_in1] -rows 2
} -returnCodes error -result "mocra::bank: unknown option '-rows'; the options are -out"

test bank-off-grid "a length off the 5 nm grid is refused" -body {
    set parts [banks::parts trim_in1]
    lset parts 1 3 48.8812
    mocra::bank trim_grid 0.69 4.0 0.35 $parts -out $::mocra_out
} -returnCodes error -match glob -result "*off the 0.005 um grid*"

test bank-leaf-name "a bank may not take a leaf's name" -body {
    mocra::bank res_unit 0.69 4.0 0.35 [banks::parts trim_in1] -out $::mocra_out
} -returnCodes error -match glob -result "*res_unit*"

# NUMBERS, REFUSED BEFORE ANYTHING IS WRITTEN
proc bank_refused {name w sw sl parts} {
    set out [file join $::mocra_out refused_$name]
    set code [catch {mocra::bank $name $w $sw $sl $parts -out $out} message]
    list $code [file exists $out] $message
}

foreach {case w sw sl edit expected} {
    width-zero 0 4.0 0.35 {} "*resistor width '0'*"
    width-negative -0.69 4.0 0.35 {} "*resistor width '-0.69'*"
    width-off-kit 0.1 4.0 0.35 {} "*resistor width '0.1'*"
    width-text wide 4.0 0.35 {} "*resistor width 'wide'*"
    switch-width-zero 0.69 0 0.35 {} "*switch width '0'*"
    switch-width-negative 0.69 -4.0 0.35 {} "*switch width '-4.0'*"
    switch-length-zero 0.69 4.0 0 {} "*switch length '0'*"
    switch-length-short 0.69 4.0 0.15 {} "*switch length '0.15'*"
    switch-length-negative 0.69 4.0 -0.35 {} "*switch length '-0.35'*"
    part-length-zero 0.69 4.0 0.35 {lset parts 2 3 0} "*length '0' of part s8*"
    part-length-negative 0.69 4.0 0.35 {lset parts 5 3 -3.0} "*length '-3.0' of part s1*"
    part-label-twice 0.69 4.0 0.35 {lset parts 3 0 s8} "*part label s8 is given twice*"
} {
    test bank-refuses-$case "a bank refuses $case by its argument, and writes nothing" -body {
        set parts [banks::parts trim_in1]
        eval $edit
        lassign [bank_refused trim_[string map {- _} $case] $w $sw $sl $parts] code written message
        list $code $written [string match $expected $message]
    } -result {1 0 1}
}

test bank-takes-the-least-switch-length "a switch of L 0.35 um is drawn" -body {
    lassign [bank_refused trim_least 0.69 4.0 0.35 [banks::parts trim_in1]] code written message
    list $code $written
} -result {0 1}

cleanupTests
