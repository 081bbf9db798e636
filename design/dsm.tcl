# Design table of the modulator. Every loop coefficient follows from the
# target NTF and the few chosen values below; design/export.tcl prints them
# for the Python side.
namespace eval dsm {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # SPECIFICATION
    variable fs 2e6
    variable osr 64
    variable vdd_sizing 1.08      ;# ss, where swing and noise are sized
    variable temp_sizing 85.0     ;# ss
    variable vdd_nominal 1.2

    # TARGET NTF
    # Second order, both zeros on the unit circle at the optimum of a
    # second-order loop, 1/sqrt(3) of the band edge, poles at the origin.
    variable zero_ratio [expr {1.0 / sqrt(3.0)}]

    # NOISE
    # Circuit noise is held 6 dB under the quantisation floor at ss and
    # -4 dBFS. Rin1 and Rdac1 take 60 % of its power and the resonator 5 %.
    variable noise_total 27e-6    ;# V rms in band, differential, input-referred
    variable share_first 0.60
    variable share_resonator 0.05
    variable rin1 330e3           ;# under the noise bound, see rin1_bound

    # SWING
    # Chosen by python3 -m mocra.loop --size (docs/loop.md): the fewest
    # cap_unit whose worst record at ss and -4 dBFS keeps OTA1 within 85 %
    # of its 0.35 V per side, and the scale of the second integrator that
    # brings OTA2 to 85 % of its 0.15 V per side.
    variable ota1_range 0.35      ;# V per side at ss
    variable ota2_range 0.15
    variable swing_use 0.85
    variable c1_units 41
    variable v2_scale 7.6

    # AREA
    # Tiled area per value, from signoff's area of res_string_r8c8 (1571 um2
    # for 64 units) and cap_plate_r8c8 (6924 um2 for 64 units), the
    # resistor's times 1/p_min for its trim bank.
    variable cap_unit 103.18e-15  ;# extracted, docs/primitives.md
    variable p_min 0.63
    variable res_area [expr {1571.0 / (64 * 62.48e3) / $p_min}]   ;# um2 per Ohm
    variable cap_area [expr {6924.0 / (64 * 103.18e-15)}]      ;# um2 per F

    # TEST MODE
    variable leak_ratio 4.0       ;# leak resistor against the input resistor

    # LOADS
    # The comparator's input capacitance on each of OTA2's outputs, which the
    # ota bench places until the comparator is drawn: a pfet pair of about
    # 8 um2 of gate and its wiring.
    variable comparator_cin 20e-15
}

# OWN CHECKS
# Each chosen value against the range that the formulas below can take, so
# that a table that cannot make a modulator stops here in one line.
proc dsm::check {} {
    set rules {
        fs positive osr whole vdd_sizing positive temp_sizing celsius vdd_nominal positive
        zero_ratio fraction noise_total positive share_first fraction share_resonator fraction
        rin1 positive ota1_range positive ota2_range positive swing_use share c1_units whole
        v2_scale positive cap_unit positive p_min fraction leak_ratio positive comparator_cin positive
    }
    foreach {name rule} $rules {
        set value [set [namespace current]::$name]
        switch -- $rule {
            positive {set good [expr {[string is double -strict $value] && $value > 0 && $value < Inf}]}
            whole {set good [expr {[string is entier -strict $value] && $value > 0}]}
            fraction {set good [expr {[string is double -strict $value] && $value > 0 && $value < 1}]}
            share {set good [expr {[string is double -strict $value] && $value > 0 && $value <= 1}]}
            celsius {set good [expr {[string is double -strict $value] && $value >= -273.15 && $value < Inf}]}
        }
        if {!$good} {
            set wanted [dict get {positive "a positive number" whole "a positive whole number"
                fraction "a number between 0 and 1" share "a number over 0 and at most 1"
                celsius "a temperature in C"} $rule]
            error "dsm: $name is $value, not $wanted"
        }
    }
    if {[share_first] + [share_resonator] >= 1} {
        error "dsm: share_first and share_resonator add up to 1 or more"
    }
}
proc dsm::share_first {} {variable share_first; return $share_first}
proc dsm::share_resonator {} {variable share_resonator; return $share_resonator}
dsm::check

# NTF AND ITS CONTINUOUS-TIME MAPPING
proc dsm::period {} {variable fs; expr {1.0 / $fs}}
proc dsm::band {} {variable fs; variable osr; expr {$fs / (2.0 * $osr)}}
proc dsm::zero_frequency {} {variable zero_ratio; expr {$zero_ratio * [band]}}
proc dsm::theta {} {variable pi; expr {2 * $pi * [zero_frequency] * [period]}}
proc dsm::omega {} {expr {[theta] / [period]}}

# NTF(z) = 1 - a z^-1 + z^-2, so the loop filter seen by the quantiser must
# sample to L(z) = G (a z - 1) / (z^2 - a z + 1).
proc dsm::ntf_a {} {expr {2 * cos([theta])}}

# The loop is x1' = u / tau1 - vdd v p(t) / tau1 - x2 / taures and
# x2' = x1 / tau2 - vdd v p(t) / taud2, with p(t) = 1 in the second half of
# each period and 0 in the first. Its resonance sets tau2 taures = 1 / w0^2.
# With k = sqrt(tau2 / taures) the DAC pulse of one period lands, one period
# later, on the state Gamma = (vdd / w0) [-S / tau1 + k (1 - Cc) / taud2,
# -(1 - Cc) / (k tau1) - S / taud2], S = sin(theta / 2), Cc = cos(theta / 2).
# Matching L(z) needs Gamma1 / Gamma2 = k cos(2 theta) / sin(2 theta), which
# gives tau1 / taud2 = F / k with
proc dsm::dac_ratio {} {
    set theta [theta]
    set s [expr {sin($theta / 2)}]
    set c [expr {cos($theta / 2)}]
    expr {($s * sin(2 * $theta) - cos(2 * $theta) * (1 - $c)) /
          ((1 - $c) * sin(2 * $theta) + cos(2 * $theta) * $s)}
}

# The second integrator's swing goes with 1 / k, and v2_scale is its swing
# against that of k = 1.
proc dsm::k {} {variable v2_scale; expr {1.0 / $v2_scale}}

# NOISE BOUNDS
proc dsm::kt4 {} {variable boltzmann; variable temp_sizing; expr {4 * $boltzmann * ($temp_sizing + 273.15)}}

# Rin1 and Rdac1 on both sides add 4 times 4kTR of input-referred power.
proc dsm::rin1_bound {} {
    variable noise_total
    variable share_first
    expr {$share_first * $noise_total ** 2 / (4 * [kt4] * [band])}
}

# The T-network's output arm sends about 4kT / Ra of current noise into the
# first virtual ground, about Rin1^2 4kT / Ra at the input per side.
proc dsm::arm_bound {} {
    variable noise_total
    variable share_resonator
    variable rin1
    expr {2 * [kt4] * $rin1 ** 2 * [band] / ($share_resonator * $noise_total ** 2)}
}

# VALUES
proc dsm::c1 {} {variable c1_units; variable cap_unit; expr {$c1_units * $cap_unit}}
proc dsm::tau1 {} {variable rin1; expr {$rin1 * [c1]}}
proc dsm::taud2 {} {expr {[tau1] * [k] / [dac_ratio]}}
proc dsm::tau2 {} {expr {[k] / [omega]}}
proc dsm::taures {} {expr {1.0 / ([omega] * [k])}}

# C2 for the least area of R2, Rdac2 and C2: area = a_R (tau2 + taud2) / C2
# + a_C C2, least at C2 = sqrt(a_R (tau2 + taud2) / a_C), in whole units.
proc dsm::c2_units {} {
    variable res_area
    variable cap_area
    variable cap_unit
    set best [expr {sqrt($res_area * ([tau2] + [taud2]) / $cap_area)}]
    expr {max(1, round($best / $cap_unit))}
}
proc dsm::c2 {} {variable cap_unit; expr {[c2_units] * $cap_unit}}
proc dsm::r2 {} {expr {[tau2] / [c2]}}
proc dsm::rdac2 {} {expr {[taud2] / [c2]}}

# Resonator: a T-network from OTA2's output into the first virtual ground,
# arms Ra, shunt Rb to VCM, transresistance 2 Ra + Ra^2 / Rb.
proc dsm::rres {} {expr {[taures] / [c1]}}
proc dsm::arm {} {expr {500e3 * ceil([arm_bound] / 500e3)}}
proc dsm::shunt {} {expr {[arm] ** 2 / ([rres] - 2 * [arm])}}

proc dsm::leak1 {} {variable leak_ratio; variable rin1; expr {$leak_ratio * $rin1}}
proc dsm::leak2 {} {variable leak_ratio; expr {$leak_ratio * [r2]}}

# DEVICE COUNT
# res_xhigh_po instances per side: each trimmed resistor is a fixed part and
# five segments, one device each; the T-network three; one leak each.
namespace eval dsm {
    variable devices {rin1 6 rdac1 6 r2 6 rdac2 6 resonator 3 leak1 1 leak2 1}
}
proc dsm::device_total {} {
    variable devices
    expr {2 * [tcl::mathop::+ {*}[dict values $devices]]}
}

# Quantiser reference: L(z) = G (a z - 1) / (z^2 - a z + 1) at vdd_nominal.
proc dsm::quantiser_g {} {
    variable vdd_nominal
    set theta [theta]
    set s [expr {sin($theta / 2)}]
    set c [expr {cos($theta / 2)}]
    set gamma2 [expr {$vdd_nominal / [omega] * (-(1 - $c) / ([k] * [tau1]) - $s / [taud2])}]
    expr {-$gamma2 / [ntf_a]}
}
