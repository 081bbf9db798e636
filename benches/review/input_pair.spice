StrongARM input device current at VCM, nfet_01v8_lvt and pfet_01v8_lvt, ss, -40 C, 1.08 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

* INPUT DEVICES
* Drains sit where reset leaves them, VDD for the nfet and VSS for the pfet.
* The pfet n-well is tied to its source, as in the OTA pairs.
XN vdd in ntail 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5
XP 0 in ptail ptail sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5
VNTAIL ntail 0 0.05
VPTAIL vdd ptail 0.05

* BIAS
VDD vdd 0 1.08
VIN in 0 0.27

.control
set num_threads=1
let width = 2.0
op
let idn_per_um = i(vntail)/width
let idp_per_um = i(vptail)/width
print idn_per_um idp_per_um

* Charge 10 fF of drain node through about 0.5 V before the latch takes over.
let tn_integrate = 10f*0.5/i(vntail)
let tp_integrate = 10f*0.5/i(vptail)
print tn_integrate tp_integrate

* NFET COMMON MODE NEEDED
dc VIN 0.2 0.8 0.005
let idn_per_um = i(vntail)/width
meas dc vin_nfet_1u when idn_per_um=1u cross=1
.endc
.end
