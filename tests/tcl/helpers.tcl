# Readers of the tiler's outputs, shared by the .test files.

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc mag_labels {path} {
    set ports {}
    foreach {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} [read_text $path]] {
        lappend ports [list $name $layer]
    }
    return $ports
}

proc mag_rects {path layer} {
    set rects {}
    set current ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line - current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

proc fixed_bbox {cell} {
    set text [read_text [file join $::mocra_root cells $cell.mag]]
    if {![regexp -line {^string FIXED_BBOX (.*)$} $text - box]} {
        error "no FIXED_BBOX in $cell.mag"
    }
    return $box
}

proc subckt_ports {path name} {
    if {![regexp -line "^\\.subckt $name (.*)$" [read_text $path] - ports]} {
        error "no subckt $name in $path"
    }
    return $ports
}

proc on_grid {nm} {
    expr {$nm % 5 == 0}
}

# NETLIST
# Subcircuits of a netlist as name -> {ports {...} instances {{word ...} ...}}.
proc subckts {path} {
    set result [dict create]
    set inside ""
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set result $inside ports [lrange $words 2 end]
            dict set result $inside instances {}
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {lappend nodes $word}
            }
            dict with result $inside {lappend instances $nodes}
        }
    }
    return $result
}

# The nets that the body terminal of every unit of $leaf lands on in array
# $array. The body is the node before the model name of each device in the
# leaf's own subcircuit, as copied into the emitted file.
proc body_nets {path array leaf} {
    set circuits [subckts $path]
    foreach key [list $leaf $array] {
        if {![dict exists $circuits $key]} {error "no subckt $key in $path"}
    }
    set leaf_ports [dict get $circuits $leaf ports]
    set positions {}
    foreach nodes [dict get $circuits $leaf instances] {
        set body [lindex $nodes end-1]
        set position [lsearch -exact $leaf_ports $body]
        if {$position < 0} {error "the body net $body of $leaf is no port of it"}
        lappend positions $position
    }
    set nets {}
    foreach nodes [dict get $circuits $array instances] {
        if {[lindex $nodes end] ne $leaf} continue
        foreach position [lsort -unique $positions] {
            lappend nets [lindex $nodes $position]
        }
    }
    if {[llength $nets] == 0} {error "no unit of $leaf in $array"}
    return [lsort -unique $nets]
}
