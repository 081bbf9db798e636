Second-order continuous-time delta-sigma loop from ideal elements
.include values.spice
.param gain = 1e9
.param edge = 2p

* INPUT
vinp inp 0 sin(0 {amplitude / 2} {tone_hz} 0 0 {phase_deg})
einn inn 0 inp 0 -1

* INTEGRATOR 1
* The input enters crossed and the DAC and resonator straight, so the first
* state rises with the input and falls with the DAC and the second state.
rinp inp g1n {rin1}
rinn inn g1p {rin1}
rdac1p dacp g1p {rdac1}
rdac1n dacn g1n {rdac1}
c1p g1p o1p {c1}
c1n g1n o1n {c1}
e1p o1p 0 g1n g1p {gain / 2}
e1n o1n 0 g1p g1n {gain / 2}

* RESONATOR
rarmop o2p tp {arm}
rshuntp tp 0 {shunt}
rarmip tp g1p {arm}
rarmon o2n tn {arm}
rshuntn tn 0 {shunt}
rarmin tn g1n {arm}

* INTEGRATOR 2
r2p o1p g2n {r2}
r2n o1n g2p {r2}
rdac2p dacp g2p {rdac2}
rdac2n dacn g2n {rdac2}
c2p g2p o2p {c2}
c2n g2n o2n {c2}
e2p o2p 0 g2n g2p {gain / 2}
e2n o2n 0 g2p g2n {gain / 2}

* COMPARATOR
* The clock ramp ends on the rising edge and its bridge switches only at the
* top, so the latch takes the second state exactly at the edge. The latch
* starts at 1, the decision for a zero state.
vclk clk 0 pulse(0 1 {period - edge} {edge} {edge} {period / 2 - edge} {period})
aclk [clk] [clock] clock_bridge
acompare [%vd(o2p o2n)] [above] compare_bridge
alatch above clock null null decision null latch
alevel [decision] [level] level_bridge
.model clock_bridge adc_bridge(in_low = 0.999999 in_high = 0.999999 rise_delay = 2p fall_delay = 2p)
.model compare_bridge adc_bridge(in_low = 0 in_high = 0 rise_delay = 1p fall_delay = 1p)
.model latch d_dff(ic = 1 clk_delay = 1n set_delay = 1n reset_delay = 1n)
.model level_bridge dac_bridge(out_low = -1 out_high = 1 out_undef = 0 t_rise = 1n t_fall = 1n)

* DAC
* Return to zero while the clock is high. Each ramp is centred on its edge,
* so a pulse carries exactly half a period of charge.
vpulse pulse 0 pulse(0 1 {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
bdacp dacp 0 v = v(level) * v(pulse) * vdd / 2
bdacn dacn 0 v = -v(level) * v(pulse) * vdd / 2

* ANALYSIS
* The loop starts from zero state, as in mocra.loop, so no operating point is
* taken. The level is read in the middle of every period, long after the
* latch has settled.
.options reltol=1e-6 abstol=1e-15 vntol=1e-12
.tran {period} {(periods - 0.5) * period} {period / 2} {period / 50} uic

.control
set num_threads=1
run
linearize v(level)
wrdata decisions.txt v(level)
.endc
.end
