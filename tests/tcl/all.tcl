# Runs every tests/tcl/*.test inside Magic and ends with "N passed, N failed".
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::mocra_root [file dirname [file dirname $here]]
lappend auto_path [file join $::mocra_root tcl]
set ::mocra_out [file join $::mocra_root build tests]
file mkdir $::mocra_out

configure -verbose {error}
set passed 0
set failed 0
set names {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::failed [expr {$numTests(Skipped) > 0 ? $numTests(Skipped) : 0}]
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "[file tail $file] could not run: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
set handle [open [file join $::mocra_out result] w]
puts $handle "$passed $failed"
close $handle
quit -noprompt
