# Runs every tests/tcl/*.test inside Magic and ends with "N passed, N failed".
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::mocra_root [file dirname [file dirname $here]]
lappend auto_path [file join $::mocra_root tcl]
set out_root [file join $::mocra_root build tests]
file mkdir $out_root

configure -verbose {error}
set passed 0
set failed 0

# A skipped test is never a pass.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counted 1
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::failed $numTests(Skipped)
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

# Each file gets an empty output folder of its own, so that no test can pass
# on what an earlier run or another file left behind.
foreach file $files {
    set tail [file tail $file]
    puts "== $tail"
    set ::mocra_out [file join $out_root tcl [file rootname $tail]]
    file delete -force $::mocra_out
    file mkdir $::mocra_out
    set ::counted 0
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "$tail could not run to its end: [lindex [split $message \n] 0]"
        incr failed
    }
    if {!$::counted} {
        puts "$tail: results missing, the file did not reach cleanupTests"
        incr failed
        cleanupTests
    }
}

puts "$passed passed, $failed failed"
set handle [open [file join $out_root result] w]
puts $handle "$passed $failed"
close $handle
quit -noprompt
