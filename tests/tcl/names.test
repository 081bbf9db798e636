package require tcltest
namespace import -force ::tcltest::*
package require mocra

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::mocra_root design banks.tcl]

proc bank_call {name out} {
    mocra::bank $name [banks::width trim_in1] [banks::switch_w trim_in1] $banks::switch_l [banks::parts trim_in1] -out $out
}

proc views {out name} {
    lmap kind {mag gds spice place} {file exists [file join $out $kind $name.[expr {$kind eq "spice" ? "spice" : $kind}]]}
}

# A TILE AND A BANK OF ONE NAME
test names-tile-over-bank "a tiled array may not take the name of a bank in its folder" -body {
    set out [file join $::mocra_out tile_over_bank]
    bank_call trim_in1 $out
    set before [file mtime [file join $out gds trim_in1.gds]]
    set code [catch {mocra::tile res_unit -rows 2 -cols 2 -name trim_in1 -out $out} message]
    list $code [string match "*already holds trim_in1 from mocra::bank*" $message] \
        [expr {[file mtime [file join $out gds trim_in1.gds]] == $before}] [file exists [file join $out spice trim_in1.spice]]
} -result {1 1 1 0}

test names-bank-over-tile "a bank may not take the name of a tiled array in its folder" -body {
    set out [file join $::mocra_out bank_over_tile]
    mocra::tile res_unit -rows 2 -cols 2 -out $out
    set code [catch {bank_call res_r2c2 $out} message]
    list $code [string match "*already holds res_r2c2 from mocra::tile*" $message] \
        [string match "*mocra::tile*" [lindex [split [read_text [file join $out place res_r2c2.place]] \n] 0]]
} -result {1 1 1}

test names-same-writer "a tiled array may be built again over its own views" -body {
    set out [file join $::mocra_out again]
    mocra::tile res_unit -rows 2 -cols 2 -out $out
    dict get [mocra::tile res_unit -rows 2 -cols 2 -out $out] name
} -result res_r2c2

# GROUPS, FOLDERS, LENGTHS AND REPEATS
test names-groups-case "two groups that differ only in case are refused" -body {
    mocra::tile npair_unit -rows 2 -cols 2 -groups {a 2 A 2} -out [file join $::mocra_out case]
} -returnCodes error -result "mocra::tile: -groups: groups a and A differ only in case, which SPICE reads as one net"

test names-groups-distinct "two groups of other names are built" -body {
    dict get [mocra::tile npair_unit -rows 2 -cols 2 -groups {a 2 B 2} -out [file join $::mocra_out distinct]] name
} -result npair_r2c2

foreach {case call} {
    tile {mocra::tile res_unit -out ""}
    tile-blank {mocra::tile res_unit -out "  "}
    bank {bank_call trim_empty ""}
} {
    test names-out-empty-$case "an empty -out is refused before anything is written" -body {
        set before [glob -nocomplain *]
        set code [catch $call message]
        list $code [string match "*-out is empty*" $message] [expr {[glob -nocomplain *] eq $before}]
    } -result {1 1 1}
}

test names-too-long "a name of 65 characters is refused by its length" -body {
    mocra::tile res_unit -name r[string repeat x 64] -out [file join $::mocra_out long]
} -returnCodes error -result "mocra::tile: -name is 65 characters long, more than the 64 that a cell name may have"

test names-long-301 "a name of 301 characters is refused in one line, not by the file system" -body {
    set code [catch {bank_call b[string repeat y 300] [file join $::mocra_out long301]} message]
    list $code $message
} -result {1 {mocra::bank: -name is 301 characters long, more than the 64 that a cell name may have}}

test names-64 "a name of 64 characters is built" -body {
    set name r[string repeat x 63]
    expr {[dict get [mocra::tile res_unit -name $name -out [file join $::mocra_out long64]] name] eq $name}
} -result 1

test names-option-twice "an option given twice is refused" -body {
    mocra::tile res_unit -rows 2 -rows 3 -out [file join $::mocra_out twice]
} -returnCodes error -result "mocra::tile: option -rows is given twice"

test names-bank-option-twice "a bank option given twice is refused" -body {
    mocra::bank trim_twice 0.69 4.0 0.35 [banks::parts trim_in1] -out [file join $::mocra_out a] -out [file join $::mocra_out b]
} -returnCodes error -result "mocra::bank: option -out is given twice"

cleanupTests
