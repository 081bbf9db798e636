# Prints every value of design/dsm.tcl as "name = value", SI units in the names.
source [file join [file dirname [info script]] dsm.tcl]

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
    res_area_um2_per_ohm $dsm::res_area cap_area_um2_per_f $dsm::cap_area]
dict for {name count} $dsm::devices {
    lappend values devices_$name $count
}
lappend values devices_total [dsm::device_total]

puts "# design/dsm.tcl, printed by design/export.tcl"
foreach {name value} $values {
    puts "$name = [format %.15g $value]"
}
