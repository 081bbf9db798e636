# Builds the 1x1 array of every leaf into build/.
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require mocra

set code 0
foreach leaf [lsort [dict keys $mocra::leaves]] {
    if {[catch {mocra::tile $leaf -out build} message]} {
        puts stderr "build: $leaf: $message"
        set code 1
    } else {
        puts "build: [dict get $message name]"
    }
}
if {$code} {
    puts stderr "build: failed"
    exit 1
}
quit -noprompt
