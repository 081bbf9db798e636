# Prints every value of design/dsm.tcl and design/banks.tcl as
# "name = value", SI units in the names.
# A table that refuses its values stops the export in one line, before
# anything is printed.
if {[catch {source [file join [file dirname [info script]] banks.tcl]} message]} {
    puts stderr "export: [lindex [split $message \n] 0]"
    exit 1
}

set values [list \
    fs_hz $dsm::fs osr $dsm::osr band_hz [dsm::band] vdd_sizing_v $dsm::vdd_sizing \
    vdd_nominal_v $dsm::vdd_nominal temp_sizing_c $dsm::temp_sizing \
    zero_hz [dsm::zero_frequency] ntf_a [dsm::ntf_a] dac_ratio [dsm::dac_ratio] k [dsm::k] \
    noise_total_v $dsm::noise_total rin1_bound_ohm [dsm::rin1_bound] arm_bound_ohm [dsm::arm_bound] \
    ota1_range_v $dsm::ota1_range ota2_range_v $dsm::ota2_range swing_use $dsm::swing_use \
    c1_units $dsm::c1_units c2_units [dsm::c2_units] cap_unit_f $dsm::cap_unit v2_scale $dsm::v2_scale \
    rin1_ohm $dsm::rin1 rdac1_ohm $dsm::rin1 c1_f [dsm::c1] tau1_s [dsm::tau1] \
    r2_ohm [dsm::r2] rdac2_ohm [dsm::rdac2] c2_f [dsm::c2] tau2_s [dsm::tau2] taud2_s [dsm::taud2] \
    taures_s [dsm::taures] rres_ohm [dsm::rres] arm_ohm [dsm::arm] shunt_ohm [dsm::shunt] \
    leak1_ohm [dsm::leak1] leak2_ohm [dsm::leak2] quantiser_g_v [dsm::quantiser_g] \
    res_area_um2_per_ohm $dsm::res_area cap_area_um2_per_f $dsm::cap_area \
    comparator_cin_f $dsm::comparator_cin]
dict for {name count} $dsm::devices {
    lappend values devices_$name $count
}
lappend values devices_total [dsm::device_total]

# Trim banks: sizes, parts far end first, and the drawn resistance at every
# code at tt, 27 C. A DAC bank carries the pulse.
foreach name [banks::names] {
    set resistor [banks::resistor $name]
    lappend values bank_${name}_dac [expr {$resistor in {rdac1 rdac2}}] \
        bank_${name}_width_um [banks::width $name] bank_${name}_switch_w_um [banks::switch_w $name] \
        bank_${name}_switch_l_um $banks::switch_l bank_${name}_value_ohm [banks::value $name] \
        bank_${name}_fixed_ohm [banks::fixed_ohm $name] bank_${name}_lsb_ohm [banks::lsb_ohm $name] \
        bank_${name}_quantisation [banks::worst_quantisation $name] bank_${name}_switch_ohm [banks::switch_ohm $name] \
        bank_${name}_nominal_code [banks::nominal_code $name] bank_${name}_devices [banks::devices $name] \
        bank_${name}_p_min [banks::spread $name p_min] bank_${name}_p_max [banks::spread $name p_max]
    foreach part [banks::parts $name] {
        lassign $part label weight ohm length
        lappend values bank_${name}_${label}_weight $weight bank_${name}_${label}_length_um $length \
            bank_${name}_${label}_ohm [banks::drawn_ohm $name $label]
    }
    for {set code 0} {$code < 32} {incr code} {
        lappend values bank_${name}_code${code}_ohm [banks::code_ohm $name $code]
    }
}
lappend values bank_devices_total [banks::device_total]

# Single devices of 0.35 um that the trim benches place around the banks until
# the integrators are drawn: the leak resistors and the resonator's T.
foreach {name ohm} [list leak1 [dsm::leak1] leak2 [dsm::leak2] arm [dsm::arm] shunt [dsm::shunt]] {
    lappend values bench_${name}_length_um [banks::length_for 0.35 $ohm] \
        bench_${name}_ohm [banks::drawn_device_ohm 0.35 [banks::length_for 0.35 $ohm]]
}

puts "# design/dsm.tcl, printed by design/export.tcl"
foreach {name value} $values {
    puts "$name = [format %.15g $value]"
}
