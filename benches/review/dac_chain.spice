Rdac1 bank at code 01101 with the 16-LSB segment at the virtual ground, ss, -40 C, 1.08 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param lsb=31k fixed=625k

* BANK
* Ideal resistors stand in for res_xhigh_po so that only the switches move with bias.
.subckt bank far vg on off
RFIXED far n1 {fixed}
R1 n1 n2 {1*lsb}
XS1 n1 on n2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
R2 n2 n3 {2*lsb}
XS2 n2 off n3 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
R4 n3 n4 {4*lsb}
XS4 n3 on n4 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
R8 n4 n5 {8*lsb}
XS8 n4 on n5 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
R16 n5 vg {16*lsb}
XS16 n5 off vg 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends bank

* PULSE LEVEL AND AC BIAS
XPULSE farpulse vg on 0 bank
XAC farac vg on 0 bank
VPULSE farpulse 0 1.08
VAC farac 0 0.28
VVG vg 0 0.27
VON on 0 1.08

.control
set num_threads=1
op
let r_pulse = 0.81/(-i(vpulse))
let r_ac = 0.01/(-i(vac))
let r_ideal = 625k + 18*31k
let error_ac_pct = (r_ac/r_ideal - 1)*100
let error_pulse_pct = (r_pulse/r_ideal - 1)*100
print r_ideal r_ac r_pulse error_ac_pct error_pulse_pct
print v(xpulse.n5) v(xpulse.n4) v(xpulse.n2)
.endc
.end
