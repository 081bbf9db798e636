namespace eval spreads_gen {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable processes {tt ss ff}
    variable res_corners {low nom high}
    variable cap_corners {low nom high}
    variable temperatures {-40 27 85}
    variable nominal {tt nom nom 27}
    variable workers 4
    variable sigmas 3
    variable volts 0.1            ;# across each resistor unit
    variable frequency 1e6        ;# of the capacitor's AC run
    variable wide_length 20.0     ;# um, on the 0.69 um unit
    variable bisections 100
    variable codes 32
    variable time_constants {
        rin1  {unit wide   value rin1_ohm  cap c1_units}
        rdac1 {unit wide   value rdac1_ohm cap c1_units}
        r2    {unit narrow value r2_ohm    cap c2_units}
        rdac2 {unit narrow value rdac2_ohm cap c2_units}
    }
}

# FILES
proc spreads_gen::read_text {path} {
    if {![file readable $path]} {
        error "spreads: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spreads_gen::kit_dir {pdk_root} {
    set dir [file join $pdk_root sky130A libs.tech combined]
    if {![file isdirectory $dir]} {
        error "spreads: $dir is missing, PDK_ROOT must hold sky130A"
    }
    return $dir
}

# SPICE EXPRESSIONS
# Every number is made a double first, because Tcl divides integers as
# integers and SPICE never does.
proc spreads_gen::evaluate {expression values} {
    set text [string trim $expression "{}\"' \t"]
    set pattern {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_]\w*|\*\*|[-+*/(),]|\S}
    set tokens [regexp -all -inline $pattern $text]
    if {[join $tokens ""] ne [regsub -all {\s} $text ""]} {
        error "spreads: cannot read the expression {$expression}"
    }
    set out {}
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set next [lindex $tokens [expr {$index + 1}]]
        if {[regexp {^(?:\d|\.\d)} $token]} {
            lappend out "double($token)"
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$next eq "(" && $token in {max min sqrt log abs exp}} {
                lappend out $token
            } elseif {[dict exists $values $token]} {
                lappend out "([dict get $values $token])"
            } else {
                error "spreads: {$expression} uses $token, which has no value here"
            }
        } elseif {$token in {+ - * / ** ( ) ,}} {
            lappend out $token
        } else {
            error "spreads: {$expression} holds '$token'"
        }
    }
    expr [join $out " "]
}

# KIT FACTS
proc spreads_gen::corner_parameter {dir file name} {
    set path [file join $dir continuous $file]
    foreach line [split [read_text $path] \n] {
        if {![regexp "^\\.param\\s+$name\\s*=\\s*(\\{\[^\}\]*\\})(.*)\$" $line -> value rest]} {
            continue
        }
        # The Monte Carlo term is zero in the corner sections, as they set MC_PR_SWITCH to 0.
        set rest [string trim $rest]
        if {$rest ne "" && ![string match "+ process_mc_factor*MC_PR_SWITCH*" $rest]} {
            error "spreads: $path: $name carries '$rest', which this reading does not know"
        }
        return [evaluate $value {corner_factor 1.0}]
    }
    error "spreads: $path holds no $name"
}

proc spreads_gen::global_parameter {dir name} {
    set path [file join $dir continuous models_global.spice]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" [read_text $path] -> value]} {
        error "spreads: $path holds no $name"
    }
    evaluate $value {}
}

proc spreads_gen::model_card {dir name} {
    set path [file join $dir continuous models_resistors.spice]
    if {![regexp -line "^\\.model\\s+$name\\s+r\\s+(.*)\$" [read_text $path] -> body]} {
        error "spreads: $path holds no model $name"
    }
    set card {}
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
        dict set card $key $value
    }
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $card $key]} {
            error "spreads: $path: model $name has no $key"
        }
    }
    return $card
}

# A fixed piece of the kit text, so that a changed mismatch law stops the run
# rather than going unseen.
proc spreads_gen::require_text {dir file text} {
    set path [file join $dir continuous $file]
    if {[string first $text [regsub -all {\s} [read_text $path] ""]] < 0} {
        error "spreads: $path no longer holds '$text'"
    }
}

proc spreads_gen::unit_width {dir name} {
    set path [file join $dir rescap sky130_fd_pr__model__res.model.spice]
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^x\S*\s.*\sw\s*=\s*(\S+)} $line -> width]} {
            return [evaluate $width {}]
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        }
    }
    error "spreads: $path holds no width for $name"
}

proc spreads_gen::kit {pdk_root} {
    set dir [kit_dir $pdk_root]
    set library [read_text [file join $dir sky130.lib.spice]]
    dict set kit dir $dir
    dict set kit library $library

    foreach corner {low nom high} {
        set rs [corner_parameter $dir parameters_res_$corner.spice sw_sky130_fd_pr__res_xhigh_po_rs]
        dict set kit sheet $corner $rs
        dict set kit cap_growth $corner [expr {1e6 * [corner_parameter $dir parameters_cap_$corner.spice sw_cap_mim_dw]}]
    }

    foreach name {resbody reshead} {
        dict set kit $name [model_card $dir $name]
    }

    require_text $dir models_resistors.spice \
        "rbody={rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}"
    require_text $dir models_capacitors.spice "wc={w+sw_cap_mim_dw*1e6}"
    require_text $dir models_capacitors.spice "*sw_mm_cmim/sqrt(wc*lc*mult))"
    dict set kit res_mismatch [global_parameter $dir sw_mm_sky130_fd_pr__res_xhigh_po]
    dict set kit cap_mismatch [global_parameter $dir sw_mm_cmim]

    dict set kit wide_width [unit_width $dir sky130_fd_pr__res_xhigh_po_0p69]
    dict set kit narrow_width [unit_width $dir sky130_fd_pr__res_xhigh_po_0p35]
    return $kit
}

# Temperature factor of a model card, 1 at its tnom.
proc spreads_gen::temperature_factor {card temp values} {
    set tc1 [evaluate [dict get $card tc1] $values]
    set tc2 [evaluate [dict get $card tc2] $values]
    set delta [expr {$temp - [evaluate [dict get $card tnom] {}]}]
    expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}
}

# CELLS
proc spreads_gen::cell_device {path device} {
    foreach line [split [read_text $path] \n] {
        set tokens [split [string trim $line]]
        if {[string index [lindex $tokens 0] 0] in {x X} && $device in $tokens} {
            set sizes {}
            foreach token $tokens {
                if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                    dict set sizes [string tolower $key] [evaluate $value {}]
                }
            }
            return $sizes
        }
    }
    error "spreads: $path holds no $device"
}

proc spreads_gen::units {kit} {
    variable root
    variable wide_length
    set res [cell_device [file join $root cells res_unit.spice] sky130_fd_pr__res_xhigh_po_0p35]
    set cap [cell_device [file join $root cells cap_unit.spice] sky130_fd_pr__cap_mim_m3_1]
    foreach {sizes keys} [list $res {l} $cap {w l}] {
        foreach key $keys {
            if {![dict exists $sizes $key]} {
                error "spreads: a unit cell gives no $key"
            }
        }
    }
    dict set units wide device sky130_fd_pr__res_xhigh_po_0p69
    dict set units wide w [dict get $kit wide_width]
    dict set units wide l $wide_length
    dict set units narrow device sky130_fd_pr__res_xhigh_po_0p35
    dict set units narrow w [dict get $kit narrow_width]
    dict set units narrow l [dict get $res l]
    dict set units cap w [dict get $cap w]
    dict set units cap l [dict get $cap l]
    return $units
}

# DESIGN VALUES
proc spreads_gen::design_values {path} {
    if {![file readable $path]} {
        error "spreads: $path is missing, write it with tclsh design/export.tcl > $path"
    }
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "spreads: $path: cannot read '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# CORNER LIBRARIES
proc spreads_gen::section {library name} {
    set lines {}
    set inside 0
    foreach line [split $library \n] {
        set line [string trim $line]
        if {[regexp "^\\.lib\\s+$name\$" $line]} {
            set inside 1
        } elseif {[regexp "^\\.endl\\s+$name\$" $line]} {
            return $lines
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    error "spreads: the combined library has no complete section $name"
}

proc spreads_gen::legacy_name {res cap} {
    set names {low low nom typical high high}
    return "res_[dict get $names $res]__cap_[dict get $names $cap]"
}

# The kit has legacy rescap files for typical-typical and the four low and
# high pairs only. A nominal res or cap beside a low or high one takes the
# typical file. Those files hold the discrete legacy devices and the unit
# wrappers, and neither unit's value depends on them.
proc spreads_gen::corner_section {library process res cap} {
    set legacy [legacy_name $res $cap]
    if {($res eq "nom") != ($cap eq "nom")} {
        set legacy res_typical__cap_typical
    }
    set swaps [list \
        continuous/parameters_res_nom.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_nom.spice continuous/parameters_cap_$cap.spice \
        rescap/res_typical__cap_typical.spice rescap/$legacy.spice \
        rescap/res_typical__cap_typical__lin.spice rescap/${legacy}__lin.spice]
    set lines [section $library $process]
    foreach {old new} $swaps {
        set found [lsearch -all -exact $lines ".include $old"]
        if {[llength $found] != 1} {
            error "spreads: section $process holds '.include $old' [llength $found] times, not once"
        }
        lset lines [lindex $found 0] ".include $new"
    }
    return $lines
}

# The kit's own ll, hh, hl and lh sections must come out of the rule above.
proc spreads_gen::check_sections {library} {
    foreach {name res cap} {ll low low hh high high hl high low lh low high} {
        if {[corner_section $library tt $res $cap] ne [section $library $name]} {
            error "spreads: section $name of the combined library is not tt with res $res and cap $cap"
        }
    }
}

# DECKS
proc spreads_gen::figure_names {} {
    variable temperatures
    set names {}
    for {set index 1} {$index <= [llength $temperatures]} {incr index} {
        lappend names wide_ohm_$index wide_body_ohm_$index narrow_ohm_$index narrow_body_ohm_$index cap_f_$index
    }
    return $names
}

proc spreads_gen::deck {kit units corner} {
    variable temperatures
    variable volts
    variable frequency
    lassign $corner process res cap
    set dir [dict get $kit dir]
    set lines [list "spreads: process $process, res $res, cap $cap" ".options seed=1"]
    foreach line [corner_section [dict get $kit library] $process $res $cap] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file join $dir $path]"
        }
        lappend lines $line
    }
    foreach name {wide narrow} {
        lappend lines "x$name $name 0 0 [dict get $units $name device] l=[dict get $units $name l]" \
            "v$name $name 0 dc $volts"
    }
    lappend lines "xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $units cap w] l=[dict get $units cap l]" \
        "vcap top 0 dc 0 ac 1" ".control" "set num_threads=1" "set numdgt=12"

    # The body is read across the kit's inner nodes t1 and t2, between the heads.
    set index 0
    foreach temp $temperatures {
        incr index
        lappend lines "option temp=$temp" "op"
        foreach name {wide narrow} {
            lappend lines "let ${name}_ohm_$index = $volts / abs(i(v$name))" \
                "let ${name}_body_ohm_$index = (v(x$name.x0.t1) - v(x$name.x0.t2)) / abs(i(v$name))"
        }
        lappend lines "print wide_ohm_$index wide_body_ohm_$index narrow_ohm_$index narrow_body_ohm_$index >> figures.txt" \
            "ac lin 1 $frequency $frequency" \
            "let cap_f_$index = abs(imag(i(vcap))) / [expr {2 * acos(-1) * $frequency}]" \
            "print cap_f_$index >> figures.txt"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc spreads_gen::corner_name {corner} {
    lassign $corner process res cap
    return ${process}_res_${res}_cap_$cap
}

# RUNS
# Decks run side by side on a fixed count of workers, each in its own folder.
proc spreads_gen::run_decks {folders} {
    variable workers
    variable queue $folders
    variable running 0
    variable failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait [namespace current]::running
    }
    if {[llength $failures] > 0} {
        error "spreads: [join $failures "\n"]"
    }
}

proc spreads_gen::start {folder} {
    variable running
    set log [open [file join $folder ngspice.log] w]
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b deck.sp < /dev/null 2>@1] r]
    } on error message {
        close $log
        error "spreads: ngspice cannot be started in $folder: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $pipe readable [list [namespace current]::drain $pipe $log $folder]
    incr running
}

proc spreads_gen::drain {pipe log folder} {
    variable running
    variable failures
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "$folder: ngspice failed: $message"
    }
    close $log
    incr running -1
}

# FIGURES
proc spreads_gen::check_log {path} {
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error|no such vector|is not available|unknown subckt|could not find} $line]} {
            error "spreads: $path: $line"
        }
    }
}

proc spreads_gen::read_figures {path names} {
    if {![file exists $path]} {
        error "spreads: ngspice wrote no $path"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "spreads: $path: garbled line '$line'"
        }
        if {$name ni $names} {
            error "spreads: $path: unexpected figure $name"
        }
        if {[dict exists $found $name]} {
            error "spreads: $path: figure $name is printed twice"
        }
        if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value]} {
            error "spreads: $path: figure $name is no number: '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "spreads: $path has no figure for [join $missing {, }]"
    }
    return $found
}

# TEMPERATURE CORRECTION
# ngspice 45 applies no tc1 or tc2 to a resistor whose value is an expression,
# and the kit's res_xhigh_po body is such a resistor, so the simulated body is
# flat over temperature (the SkyWater PDK report "ngspice does not apply tc1,
# tc2 to resistors with equation for r", tests/misses.md). The heads are
# constant expressions and do follow their own tc. The body alone is
# therefore scaled by the resbody card's factor. Scaling the whole unit would
# put the body's tc on the heads as well. Both facts are checked on every run,
# so a fixed ngspice stops the run instead of having its body corrected twice.
proc spreads_gen::correct {kit corner figures} {
    variable temperatures
    lassign $corner process res cap
    set rs [dict get $kit sheet $res]
    set values [list sw_sky130_fd_pr__res_xhigh_po_rs $rs]
    set first [lindex $temperatures 0]
    set points {}
    foreach unit {wide narrow} {
        set body_first [dict get $figures ${unit}_body_ohm_1]
        set heads_first [expr {[dict get $figures ${unit}_ohm_1] - $body_first}]
        set head_first [temperature_factor [dict get $kit reshead] $first {}]
        set index 0
        foreach temp $temperatures {
            incr index
            set total [dict get $figures ${unit}_ohm_$index]
            set body [dict get $figures ${unit}_body_ohm_$index]
            set heads [expr {$total - $body}]
            if {$body <= 0 || $heads <= 0} {
                error "spreads: [corner_name $corner] at $temp C: the $unit unit reads $body Ohm of body in $total Ohm"
            }
            set expected [expr {[temperature_factor [dict get $kit reshead] $temp {}] / $head_first}]
            set ratio [expr {$heads / $heads_first}]
            if {abs($ratio - $expected) > 1e-3} {
                error "spreads: [corner_name $corner] at $temp C: the $unit unit's heads moved by $ratio against $first C where their tc asks $expected"
            }
            if {abs($body / $body_first - 1.0) > 1e-3} {
                error "spreads: [corner_name $corner] at $temp C: the $unit unit's body moved by [expr {$body / $body_first}] against $first C, so ngspice now applies its tc"
            }
            set body [expr {$body * [temperature_factor [dict get $kit resbody] $temp $values]}]
            dict set points $temp $unit [expr {$body + $heads}]
            dict set points $temp ${unit}_body [expr {$body / ($body + $heads)}]
            dict set points $temp cap_f [dict get $figures cap_f_$index]
        }
    }
    return $points
}

# MEASUREMENT
proc spreads_gen::all_corners {} {
    variable processes
    variable res_corners
    variable cap_corners
    set corners {}
    foreach process $processes {
        foreach res $res_corners {
            foreach cap $cap_corners {
                lappend corners [list $process $res $cap]
            }
        }
    }
    return $corners
}

# Returns one point a corner and temperature: process, res, cap, temp, the
# corrected unit resistances, their body shares and the unit capacitance.
proc spreads_gen::measure {kit units runs corners} {
    set folders {}
    foreach corner $corners {
        set folder [file join $runs [corner_name $corner]]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck $kit $units $corner]
        close $channel
        lappend folders $folder
    }
    run_decks $folders

    set points {}
    foreach corner $corners folder $folders {
        check_log [file join $folder ngspice.log]
        set figures [read_figures [file join $folder figures.txt] [figure_names]]
        dict for {temp values} [correct $kit $corner $figures] {
            lassign $corner process res cap
            lappend points [dict merge [dict create process $process res $res cap $cap temp $temp] $values]
        }
    }
    return $points
}

# EXTREMES
# The first point holds a tie, so the pick never depends on a later equal value.
proc spreads_gen::least {points key} {
    set best [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $point $key] < [dict get $best $key]} {
            set best $point
        }
    }
    return $best
}

proc spreads_gen::greatest {points key} {
    set best [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $point $key] > [dict get $best $key]} {
            set best $point
        }
    }
    return $best
}

proc spreads_gen::find_point {points process res cap temp} {
    foreach point $points {
        if {[dict get $point process] eq $process && [dict get $point res] eq $res &&
            [dict get $point cap] eq $cap && [dict get $point temp] == $temp} {
            return $point
        }
    }
    error "spreads: no point at $process, res $res, cap $cap, $temp C"
}

# SPREAD OF EACH TIME CONSTANT
# Mismatch is taken on a resistor of the design value, drawn as a string of
# units, so its area is the units' count times one unit's w l. The body's
# sigma acts on the body share alone. The capacitor's sigma is taken on the
# corner's grown plate area. Both are added at full 3 sigma in the same
# direction as the corner, which is the worst case.
proc spreads_gen::spread {kit units points design} {
    variable time_constants
    variable nominal
    variable sigmas
    set center [find_point $points {*}$nominal]
    set table {}
    dict for {name plan} $time_constants {
        set unit [dict get $plan unit]
        set value [dict get $design [dict get $plan value]]
        set cap_units [dict get $design [dict get $plan cap]]
        set unit_ohm [dict get $center $unit]
        set count [expr {$value / $unit_ohm}]
        set area [expr {$count * [dict get $units $unit w] * [dict get $units $unit l]}]
        set res_sigma [expr {[dict get $kit res_mismatch] / sqrt($area)}]

        set rows {}
        foreach point $points {
            set growth [dict get $kit cap_growth [dict get $point cap]]
            set plate [expr {$cap_units * ([dict get $units cap w] + $growth) * ([dict get $units cap l] + $growth)}]
            set cap_sigma [expr {[dict get $kit cap_mismatch] / sqrt($plate)}]
            set res_shift [expr {$sigmas * $res_sigma * [dict get $point ${unit}_body]}]
            set cap_shift [expr {$sigmas * $cap_sigma}]
            set res_factor [expr {[dict get $point $unit] / $unit_ohm}]
            set cap_factor [expr {[dict get $point cap_f] / [dict get $center cap_f]}]
            dict set point res_low [expr {$res_factor * (1 - $res_shift)}]
            dict set point res_high [expr {$res_factor * (1 + $res_shift)}]
            dict set point cap_low [expr {$cap_factor * (1 - $cap_shift)}]
            dict set point cap_high [expr {$cap_factor * (1 + $cap_shift)}]
            dict set point p_low [expr {[dict get $point res_low] * [dict get $point cap_low]}]
            dict set point p_high [expr {[dict get $point res_high] * [dict get $point cap_high]}]
            lappend rows $point
        }
        set low [least $rows p_low]
        set high [greatest $rows p_high]
        set nominal_plate [expr {$cap_units * ([dict get $units cap w] + [dict get $kit cap_growth nom]) *
                                 ([dict get $units cap l] + [dict get $kit cap_growth nom])}]
        dict set table $name [dict create \
            unit $unit value_ohm $value unit_ohm $unit_ohm unit_count $count res_area_um2 $area \
            res_sigma $res_sigma cap_units $cap_units cap_area_um2 $nominal_plate \
            cap_sigma [expr {[dict get $kit cap_mismatch] / sqrt($nominal_plate)}] \
            p_min [dict get $low p_low] \
            p_min_corner [list [dict get $low process] [dict get $low res] [dict get $low cap]] \
            p_min_temp_c [dict get $low temp] \
            p_min_res_factor [dict get $low res_low] p_min_cap_factor [dict get $low cap_low] \
            p_max [dict get $high p_high] \
            p_max_corner [list [dict get $high process] [dict get $high res] [dict get $high cap]] \
            p_max_temp_c [dict get $high temp] \
            p_max_res_factor [dict get $high res_high] p_max_cap_factor [dict get $high cap_high]]
    }
    return $table
}

# TRIM BANK
# A plain 5-bit series bank: a fixed part in series with segments of 1, 2, 4,
# 8 and 16 LSB, each shorted by its switch when its bit is high. A later bank
# table can replace this proc.
proc spreads_gen::bank_resistance {code fixed lsb} {
    variable codes
    expr {$fixed + $lsb * ($codes - 1 - $code)}
}

# Fixed part and LSB of the plain series bank against the nominal resistance,
# for the least worst error e over p_min to p_max. The widest relative step
# sits next to the fixed part, so fixed = (1 + e) / p_max and
# lsb = fixed 2e / (1 - e), and the top value fixed + 31 lsb must reach
# (1 - e) / p_min.
proc spreads_gen::bank_size {p_min p_max} {
    variable bisections
    variable codes
    if {!($p_min > 0 && $p_max >= $p_min)} {
        error "spreads: no bank for p from $p_min to $p_max"
    }
    set steps [expr {$codes - 1}]
    set low 0.0
    set high 1.0
    for {set count 0} {$count < $bisections} {incr count} {
        set error [expr {($low + $high) / 2}]
        set gap [expr {(1 + $error) * (1 + (2 * $steps - 1) * $error) * $p_min - (1 - $error) ** 2 * $p_max}]
        if {$gap < 0} {
            set low $error
        } else {
            set high $error
        }
    }
    set error $high
    set fixed [expr {(1 + $error) / $p_max}]
    set lsb [expr {$fixed * 2 * $error / (1 - $error)}]
    dict create error $error fixed $fixed lsb $lsb
}

# Worst error of any bank over p_min to p_max at the best code, taken exactly
# at the range's ends and where two neighbouring values tie.
proc spreads_gen::bank_worst_error {p_min p_max fixed lsb} {
    variable codes
    set values {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend values [bank_resistance $code $fixed $lsb]
    }
    set values [lsort -real -unique $values]
    set candidates [list $p_min $p_max]
    foreach lower [lrange $values 0 end-1] upper [lrange $values 1 end] {
        set p [expr {2.0 / ($lower + $upper)}]
        if {$p > $p_min && $p < $p_max} {
            lappend candidates $p
        }
    }
    set worst 0.0
    foreach p $candidates {
        set best Inf
        foreach value $values {
            set best [expr {min($best, abs($value * $p - 1.0))}]
        }
        set worst [expr {max($worst, $best)}]
    }
    return $worst
}

# OUTPUT
proc spreads_gen::number {value} {
    format %.8g $value
}

proc spreads_gen::write_table {path table kit units} {
    variable temperatures
    variable sigmas
    variable nominal
    set lines {}
    lappend lines "# Generated by design/spreads_gen.tcl (tclsh design/spreads_gen.tcl), do not edit." \
        "" \
        "# p is the resistor's factor times the capacitor's factor against tt, res and cap" \
        "# nominal at 27 C, over tt, ss and ff with res and cap low, nom and high at" \
        "# [join $temperatures {, }] C. Each extreme carries $sigmas sigma of the kit's mismatch on both" \
        "# factors, in the extreme's direction." \
        "#" \
        "# The resistor is taken as a string of units of the design value, its area the" \
        "# units' count times one unit's w l (wide: [dict get $units wide w] um by [dict get $units wide l] um," \
        "# narrow: [dict get $units narrow w] um by [dict get $units narrow l] um), with sw_mm_sky130_fd_pr__res_xhigh_po" \
        "# = [dict get $kit res_mismatch] over sqrt(area) on the body share. The heads' own mismatch is left out." \
        "# The trim bank's extra segments are left out of the area too. The capacitor is" \
        "# C1 or C2 units of [dict get $units cap w] um by [dict get $units cap l] um grown by sw_cap_mim_dw, with" \
        "# sw_mm_cmim = [dict get $kit cap_mismatch] over sqrt(area)." \
        "#" \
        "# ngspice 45 leaves the res_xhigh_po body flat over temperature, so the body" \
        "# is scaled here by the resbody card's tc1 and tc2 (tnom [dict get $kit resbody tnom] C) at each" \
        "# corner's sheet resistance. The heads keep ngspice's own temperature term." \
        "namespace eval spreads \{" \
        "    variable temperatures_c [list $temperatures]" \
        "    variable nominal [list $nominal]" \
        "    variable sigmas $sigmas" \
        "    variable table \{"
    dict for {name row} $table {
        lappend lines "        $name \{"
        dict for {key value} $row {
            if {[string is double -strict $value]} {
                set value [number $value]
            } else {
                set value [list $value]
            }
            lappend lines "            $key $value"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc spreads_gen::where {row extreme} {
    lassign [dict get $row ${extreme}_corner] process res cap
    format "%s res %s cap %s %s C" $process $res $cap [dict get $row ${extreme}_temp_c]
}

proc spreads_gen::print_table {table} {
    puts [format "%-6s %-6s %7s  %-26s %6s %6s  %7s  %-26s %6s %6s  %7s %7s %7s" \
        tau unit p_min where r c p_max where r c worst fixed lsb]
    dict for {name row} $table {
        set bank [bank_size [dict get $row p_min] [dict get $row p_max]]
        set worst [bank_worst_error [dict get $row p_min] [dict get $row p_max] [dict get $bank fixed] [dict get $bank lsb]]
        puts [format "%-6s %-6s %7.4f  %-26s %6.4f %6.4f  %7.4f  %-26s %6.4f %6.4f  %6.2f%% %7.4f %7.4f" \
            $name [dict get $row unit] \
            [dict get $row p_min] [where $row p_min] [dict get $row p_min_res_factor] [dict get $row p_min_cap_factor] \
            [dict get $row p_max] [where $row p_max] [dict get $row p_max_res_factor] [dict get $row p_max_cap_factor] \
            [expr {100 * $worst}] [dict get $bank fixed] [dict get $bank lsb]]
    }
    puts "worst: error of the plain 5-bit series bank at its best code, fixed and lsb against the nominal resistance"
}

# MAIN
proc spreads_gen::main {arguments} {
    variable root
    global env
    set options [dict create -runs [file join $root build spreads] -output [file join $root design spreads.tcl] \
        -values [file join $root build design dsm.values]]
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh design/spreads_gen.tcl ?-runs folder? ?-output file? ?-values file?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "spreads: unknown option $key"
        }
        dict set options $key $value
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "spreads: PDK_ROOT is not set"
    }

    set kit [kit $env(PDK_ROOT)]
    check_sections [dict get $kit library]
    set units [units $kit]
    set design [design_values [dict get $options -values]]

    set runs [dict get $options -runs]
    file mkdir $runs
    set points [measure $kit $units $runs [all_corners]]

    set table [spread $kit $units $points $design]
    write_table [dict get $options -output] $table $kit $units
    print_table $table
    puts "spreads: wrote [dict get $options -output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spreads_gen::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
