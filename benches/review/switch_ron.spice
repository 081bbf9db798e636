Trim switch on-resistance against source voltage, nfet_01v8_lvt, ss, -40 C, 1.08 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

* SWITCHES
* Each drain sits 10 mV above the shared source, so the body (VSS) sees the full source voltage.
XFINGER dfinger gate src 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5
XDR1 ddr1 gate src 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
VFINGER dfinger src 0.01
VDR1 ddr1 src 0.01

* DR1 REFERENCE, SOURCE ON VSS
XREF dref gref 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
VREF dref 0 0.01
VGREF gref 0 0.54

* BIAS
VGATE gate 0 1.08
VSRC src 0 0.27

.control
set num_threads=1
dc VSRC 0 0.7 0.005
let ron_finger = 0.01/(-i(vfinger))
let ron_dr1 = 0.01/(-i(vdr1))
let ron_ref = 0.01/(-i(vref))

* MEASURES
meas dc ron_finger_vcm find ron_finger at=0.27
meas dc ron_finger_node find ron_finger at=0.61
meas dc ron_dr1_ref find ron_ref at=0
meas dc ron_dr1_vcm find ron_dr1 at=0.27
meas dc ron_dr1_node find ron_dr1 at=0.61
meas dc vsrc_finger_2k when ron_finger=2000 cross=1
meas dc vsrc_dr1_2k when ron_dr1=2000 cross=1
.endc
.end
